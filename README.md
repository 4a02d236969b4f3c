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
| knit_mirror | spice/knit_mirror.spice | M1 to M3, 28/14 um PMOS at 3.5 uA each |
| knit_npn | spice/knit_npn.spice | Q1 of 48 and Q2 of 384 npn13G2 units (typed out by spice/knit_npn.py) |
| knit_res | spice/knit_res.spice | R1, R2a, R2b and R3 from one 4.17 kohm rppd unit (typed out by spice/knit_res.py) |
| knit_pair | spice/knit_pair.spice | NMOS input pair, 60/15 um each |
| knit_amp | spice/knit_amp.spice | tail, load mirror, second stage, 8 pF MIM and nulling rppd |
| knit_bias | spice/knit_bias.spice | PTAT bias of 0.5 uA with its own start-up |
| knit_startup | spice/knit_startup.spice | lifts VA while the voltage across R1 is below n VT ln 2 |
| knit_trim | spice/knit_trim.spice | 6-bit rppd ladder with sg13_lv switches (typed out by spice/knit_trim.py) |
| knit_core | spice/knit_core.spice | mirrors, diodes and resistors, wiring only |
| knitbandgap | spice/knitbandgap.spice | the macro, wiring only |

## Results

All figures below come from the schematic (every block simulated from its SPICE
netlist, with estimated wire loads and no extracted layout), in the sign-off run
`signoff run signoff/knitbandgap.toml` of commit e89e6e3, made by `.ci/run` on a
clean clone. Corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, resistors,
capacitors and bipolars wcs) and fast_hot (ff, 1.32 V, 85 C, all bcs). The run
ends in SIGNOFF OPEN, because the model row has no model yet.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| untrimmed Vref sigma, 50 seeds (mV) | at most 4 | 3.52 | | | met |
| trim span below code 32 (mV) | at least 24 | 24.49 | 24.38 | 24.39 | met |
| trim span above code 32 (mV) | at least 24 | 25.08 | 24.87 | 25.03 | met |
| largest trim step (mV) | at most 0.8 | 0.792 | 0.789 | 0.794 | met |
| smallest trim step (mV) | at least 0.01 | 0.714 | 0.665 | 0.733 | met |
| lowest reachable Vref (mV) | at most 588 | 574.5 | 577.4 | 572.2 | met |
| highest reachable Vref (mV) | at least 612 | 624.1 | 626.6 | 621.6 | met |
| trimmed Vref, 30 seeds (mV) | 598.5 to 601.5 | 599.6 to 600.4 | | | met |
| trimmed Vref, nominal (mV) | 598.5 to 601.5 | 599.7 | | | met |
| box temperature coefficient (ppm/C) | at most 50 | 11.8 | 2.2 | 20.6 | met |
| supply rejection at 1 kHz (dB) | at least 45 | 57.6 | 55.4 | 56.9 | met |
| supply rejection at 1 kHz, fast_hot at 1.08 V (dB) | at least 45 | | | 48.9 | met (own row) |
| phase margin, 5 pF on VREF (deg) | at least 55 | 78.9 | 80.5 | 78.8 | met |
| start-up settling, worst of ramp and held start (us) | at most 50 | 10.93 | 14.30 | 11.41 | met |
| bias start-up settling (us) | at most 50 | 10.14 | 10.12 | 10.12 | met |
| supply current (uA) | at most 24 | 18.79 | | | met |
| envelope, 1.08 to 1.32 V, 0 to 85 C (mV) | at most 4 | 1.19 | 0.62 | 0.92 | met |
| Vref at the end of each start-up (mV) | 580 to 620 | 599.0 | 601.8 | 596.5 | met (own row) |
| model against transistors (mV) | at most 1 | | | | open, no model yet |
| worst-seed temperature coefficient, 30 seeds (ppm/C) | at most 80 (stretch) | 51.5 | | | met |
| output noise, 10 Hz to 10 kHz (uVrms) | at most 50 (stretch) | 77.6 | 81.1 | 79.0 | missed |

Every operating point in these benches is the end of a simulated start-up from a
10 us supply ramp (ngspice's transient operating point), so sign-off notes that
the operating points came from a transient. The open items, with their reasons,
are listed in signoff/pending.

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

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| VREF | output | 600 mV after trim; unbuffered top of R3 |
| TRIM0 to TRIM5 | input | trim code, TRIM5 the MSB; a pin at VDD is a 1; code 32 is untrimmed |

VREF has an output resistance of 161 kohm at tt, 176 kohm at slow_cold and 147 kohm at
fast_hot (psrr bench, rout_kohm at 10 Hz, schematic, same run as the results above),
and may drive up to 5 pF with no DC load. A DC load of 10 nA already moves it by
1.6 mV, more than the trimmed accuracy, so the ADC reference input and the
electrode bias must be fed through a buffer outside the macro. Each trim code
step lowers Vref by about 0.79 mV.

## Documents

- doc/design_review.rst: findings of the plan's review, with the bench that covers each.
- doc/failures.rst: design failures met, with cause and fix.
