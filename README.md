# knitbandgap

knitbandgap is a trimmed 600 mV bandgap reference for IHP SG13G2, delivered as a
hard macro. It supplies the ADC reference and the electrode bias of a wearable
biopotential chip from a 1.08 to 1.32 V supply over 0 to 85 C. After one trim at
room temperature, Vref lies within 1.5 mV of 600 mV at 27 C and within 4 mV over
supply and temperature. The circuits are hand-written SPICE on the kit's own
devices, and the benches are plain ngspice decks.

## Design

The core is a Banba current-mode bandgap. Three equal PMOS sources share the
gate VG. The amplifier holds VA equal to VB, so each branch carries
I = VBE1/R2 + VT ln 8 / R1, and Vref = R3 I. The trim ladder forms the bottom of
R3, so a code scales Vref without touching the balance of R2 against R1.

```
 VDD ──┬─────────────┬─────────────┬──────────────┬─────────────────────┐
       │ knit_mirror M1            M2             M3 (gate VG)         │
       │             │VA           │VB            │VREF ──► pin, 5 pF  │
 knit_startup ──► VA │      ┌──────┤              │                    │
 (senses VB - VQ2,   │      R1     │             R3 (37 units)         │
  lifts VA)          Q1     │VQ2  R2a   R2b       │LAD                 │
                  (48 u)   Q2      │     │       knit_trim: 6 binary   │
                     │   (384 u)   │     │       segments, NMOS shunts │
 VSS ────────────────┴──────┴──────┴─────┴─────────◄── TRIM5..TRIM0    │
 knit_bias (PTAT, own start-up) ─► NB ─► knit_amp + knit_pair:         │
   NMOS pair, PMOS mirror load, PMOS second stage, Miller Cc with Rz   │
   VG = A (VB - VA)                                                    │
```

| Block | File | Contents |
|---|---|---|
| knit_mirror | spice/knit_mirror.spice | M1 to M3, 20/20 um PMOS at 3.5 uA each |
| knit_npn | spice/knit_npn.spice | Q1 of 48 and Q2 of 384 npn13G2 units (typed out by spice/knit_npn.py) |
| knit_res | spice/knit_res.spice | R1, R2a, R2b and R3 from one 4.17 kohm rppd unit (typed out by spice/knit_res.py) |
| knit_pair | spice/knit_pair.spice | NMOS input pair, 60/15 um each |
| knit_amp | spice/knit_amp.spice | tail, load mirror, second stage, 8 pF MIM and nulling rppd |
| knit_bias | spice/knit_bias.spice | PTAT bias of 0.5 uA with its own start-up |
| knit_startup | spice/knit_startup.spice | lifts VA while the voltage across R1 is below n VT ln 2 |
| knit_trim | spice/knit_trim.spice | 6-bit rppd ladder with sg13_lv switches (typed out by spice/knit_trim.py) |
| knit_core | spice/knit_core.spice | mirrors, diodes and resistors, wiring only |
| knitbandgap | spice/knitbandgap.spice | the macro, wiring only |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| VREF | output | 600 mV after trim; unbuffered top of R3 |
| TRIM0 to TRIM5 | input | trim code, TRIM5 the MSB; a pin at VDD is a 1; code 32 is untrimmed |

VREF has an output resistance of about 160 kohm (psrr bench, rout_kohm, schematic)
and may drive up to 5 pF with no DC load. A DC load of 10 nA already moves it by
1.6 mV, more than the trimmed accuracy, so the ADC reference input and the
electrode bias must be fed through a buffer outside the macro. Each trim code
step lowers Vref by about 0.78 mV.

## Results

RESULTS

## Use

The project needs the `signoff` command, the project's sign-off tool, on the
PATH, with ngspice and the ihp-sg13g2 kit under PDK_ROOT. Only a run whose last
line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed
only on the open items listed in signoff/pending.

    make signoff     # every configuration in signoff/, whole
    make test        # the tests of the project's own tooling (pytest)

While designing, `make sim BENCH=trim CORNER=slow_cold` runs one bench at one
corner. `.ci/run` builds the Python environment, regenerates the typed-out
netlists, runs the tests and the whole sign-off, and prints the open items.

## Documents

- doc/design_review.rst: findings of the plan's review, with the bench that covers each.
- doc/failures.rst: design failures met, with cause and fix.
