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
| knit_npn | spice/knit_npn.spice, layout/knit_npn.py | Q1 of 48 and Q2 of 384 npn13G2 units (typed out by spice/knit_npn.py), drawn in common centroid with a dummy ring |
| knit_res | spice/knit_res.spice, layout/knit_res.py | R1, R2a, R2b and R3 from one 4.17 kohm rppd unit (typed out by spice/knit_res.py), drawn interleaved with end dummies |
| knit_pair | spice/knit_pair.spice, layout/knit_pair.py | NMOS input pair, 60/15 um each, drawn cross-coupled with end dummies |
| knit_amp | spice/knit_amp.spice | tail, load mirror, second stage, 8 pF MIM and nulling rppd |
| knit_bias | spice/knit_bias.spice | PTAT bias of 0.5 uA with its own start-up |
| knit_startup | spice/knit_startup.spice | lifts VA while the voltage across R1 is below n VT ln 2 |
| knit_trim | spice/knit_trim.spice | 6-bit rppd ladder with sg13_lv switches (typed out by spice/knit_trim.py) |
| knit_core | spice/knit_core.spice | mirrors, diodes and resistors, wiring only |
| knitbandgap | spice/knitbandgap.spice | the macro, wiring only |

## Results

The figures below come from the sign-off run `signoff run signoff/knitbandgap.toml`
of commit 4a4ee51. Every row simulates the extracted core: knit_npn from the project's own
extraction (signoff's, with self-heating off and the shorted dummies dropped),
knit_res and knit_pair from signoff's Magic extraction, and the other five blocks
from their schematics with estimated wire loads. Sign-off prints "on the
schematic" for such rows, because part of the netlist is schematic. Corners are
tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, resistors, capacitors and bipolars
wcs) and fast_hot (ff, 1.32 V, 85 C, all bcs). Every locked row is met and the
run ends in SIGNOFF PASS. The stretch row on noise is missed and gates nothing.
It stays in signoff/pending with the plan's amplifier gain budget, which make
size holds. The datasheet (doc/datasheet.rst) gives the same figures as
minimum, typical and maximum.

| Row | Limit | tt | slow_cold | fast_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| untrimmed Vref sigma, 50 seeds (mV) | at most 4 | 3.41 | | | extracted core | met |
| trim span below code 32 (mV) | at least 24 | 24.48 | 24.38 | 24.39 | extracted core | met |
| trim span above code 32 (mV) | at least 24 | 25.15 | 24.96 | 25.08 | extracted core | met |
| largest trim step (mV) | at most 0.8 | 0.792 | 0.789 | 0.794 | extracted core | met |
| smallest trim step (mV) | at least 0.01 | 0.716 | 0.665 | 0.734 | extracted core | met |
| lowest reachable Vref (mV) | at most 588 | 574.5 | 577.3 | 572.1 | extracted core | met |
| highest reachable Vref (mV) | at least 612 | 624.1 | 626.6 | 621.6 | extracted core | met |
| trimmed Vref, 30 seeds (mV) | 598.5 to 601.5 | 599.60 to 600.39 | | | extracted core | met |
| trimmed Vref, nominal (mV) | 598.5 to 601.5 | 599.66 | | | extracted core | met |
| box temperature coefficient (ppm/C) | at most 50 | 11.8 | 2.2 | 20.6 | extracted core | met |
| supply rejection at 1 kHz (dB) | at least 45 | 58.0 | 55.7 | 57.6 | extracted core | met |
| supply rejection at 1 kHz, fast_hot at 1.08 V (dB) | at least 45 | | | 48.9 | extracted core | met (own row) |
| phase margin, 5 pF on VREF (deg) | at least 55 | 77.8 | 79.5 | 75.8 | extracted core | met |
| start-up settling, worst of ramp and held start (us) | at most 50 | 12.41 | 15.89 | 11.55 | extracted core | met |
| bias start-up settling (us) | at most 50 | 10.14 | 10.11 | 10.12 | extracted core | met |
| Vref at the end of each start-up (mV) | 580 to 620 | 599.0 to 599.1 | 601.8 | 596.4 to 596.5 | extracted core | met (own row) |
| supply current (uA) | at most 24 | 18.79 | | | extracted core | met |
| envelope, 1.08 to 1.32 V, 0 to 85 C (mV) | at most 4 | 1.19 | 0.62 | 0.92 | extracted core | met |
| envelope, 10 seeds, each at its own trimmed code (mV) | at most 4 | 0.38 to 1.77 | | | extracted core | met (own row) |
| model against transistors, 84 points (mV) | at most 1 | 0.122 | 0.139 | 0.130 | extracted core | met at tt, printed at the others (own stretch row) |
| trim tool's code against the search's, 30 seeds (codes) | at most 1 | 0 | | | extracted core | met (own row) |
| abs(Vref - 600 mV) at the trim tool's code, 30 seeds (mV) | at most 1.5 | 0.396 | | | extracted core | met (own row) |
| worst-seed temperature coefficient, 30 seeds (ppm/C) | at most 80 (stretch) | 33.7 | | | extracted core | met |
| output noise, 10 Hz to 10 kHz (uVrms) | at most 50 (stretch) | 75.7 | 79.0 | 75.4 | extracted | missed |

Every operating point is the end of a simulated start-up from a 10 us supply
ramp (ngspice's transient operating point, gear integration, reltol 1e-4, and
1e-6 in the psrr, loop and noise benches), so
sign-off notes that the operating points came from a transient. The trim bench
steps the code in one transient that begins with such a start-up. The open items,
with their reasons, are listed in signoff/pending.

The configuration carries two planted circuit faults, each a patch under
tests/faults that sign-off applies to a copy: trim_switches_one_width (every
trim switch at the LSB width, caught by the trim step row) and mirror_m3_length
(M3 of the core mirror drawn 15 um long against 14 um for M1 and M2, which the
model takes as equal, caught by the model row at 41.9 mV).

Runs outside CI, on the extracted core, are recorded in doc/failures.rst
(mismatch on seeds outside the CI's set, `make mismatch`) and doc/crossings.rst
(the crossings of the ranges, `make crossings`).

## Layout

The drawn core is knit_npn, knit_res and knit_pair, each drawn by its own gdstk
script under layout/ (`make layout` writes build/gds/CELL.gds) and signed off in
its own configuration of kind analog (signoff/CELL.toml), with the kit's DRC,
signoff's LVS and extraction, one mismatch or size row on the block alone, and
the project's own rule checks (layout/rules.py): the farthest point of an N+
area from a substrate tie (LU.b, at most 20 um) and the spacing beside wide
metal. The PNGs are made from the GDS by layout/picture.py.

| Leaf | Area (um2) | Wiring capacitance (fF) | Own rows | LU.b distance (um) |
|---|---|---|---|---|
| knit_npn | 27,478 (178.2 x 154.2 um) | 1,012 | VBE(Q1) - VBE(Q2) sigma, 30 seeds: 0.40 mV (at most 0.5) | 2.1 |
| knit_res | 28,496 (127.5 x 223.5 um) | 2,080 | rescheck: 0 mismatched, 0 unpaired of 181 units | no N+ area |
| knit_pair | 4,137 (97.6 x 42.4 um) | 271 | input offset sigma, 30 seeds: 0.215 mV (at most 0.25) | 9.95 |

Each leaf passes DRC, LVS and extraction with no wide-metal spacing violation
(`signoff run signoff/CELL.toml` on commit 2e90094, SIGNOFF PASS for all three).
The configuration of knit_res also carries the layout fault res_unit_lengths (two
units of one R3 string drawn 31 and 33 um long, which signoff's LVS merges into
an equal series pair), caught by the rescheck row.

![knit_npn](doc/layout_knit_npn.png)

knit_npn places the kit's npn13G2 cell 520 times in a 26 by 20 array at 6.7 by
7.11 um: 48 Q1 units on every third row and column, each surrounded by eight Q2
units, 384 Q2 units, and a ring of 88 dummies with every terminal on VSS. The
centroids of Q1 and Q2 coincide in both axes.

![knit_res](doc/layout_knit_res.png)

knit_res holds 181 rppd units of 2 by 32 um in five rows of one orientation, with
a dummy at each row end. R3 holds the centre column and the lower rows are the
upper rows turned by 180 degrees, so R2a mirrors R2b and the centroids of R1, R2a,
R2b and R3 coincide. Series links run in Metal1 and Metal2.

![knit_pair](doc/layout_knit_pair.png)

knit_pair draws the two 60/15 um input devices as four 15 um fingers each, in two
rows cross-coupled (A B B A over B A A B) with a shared TAIL source and a dummy
finger at each row end.

## Use

The project needs the `signoff` command, the project's sign-off tool, on the
PATH, with ngspice, OpenVAF and the ihp-sg13g2 kit under PDK_ROOT. Only a run
whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN
has failed only on the open items listed in signoff/pending.

    make layout      # the drawn core, build/gds/knit_npn.gds, knit_res.gds, knit_pair.gds
    make extract     # the project's own extraction of knit_npn, from signoff's
    make rescheck    # W and L of every drawn resistor against the schematic
    make model       # the Verilog-A model, build/model/knitbandgap.osdi (OpenVAF)
    make tables      # gm/ID, gm/gds and fT of sg13_lv nmos and pmos at three corners, build/tables/
    make size        # branch currents, gm1, gain and phase-margin demands and widths against the netlists
    make signoff     # every configuration in signoff/, whole
    make test        # the tests of the project's own tooling (pytest)
    make plots       # the datasheet's curves, doc/plot_*.png, from fresh runs of the extracted core
    make nominal     # the model parameters that the trim tool reads, from the model bench at tt

While designing, `make sim BENCH=trim CORNER=slow_cold` runs one bench at one
corner. `make crossings` and `make mismatch` repeat the recorded runs outside CI.
`.ci/run` builds the Python environment (numpy, scipy, pytest, gdstk, klayout and
matplotlib, pinned in requirements.txt), regenerates the typed-out netlists, draws
and extracts the core, compiles the model, runs make size and the tests, then the
whole sign-off of every configuration, and prints the open items.

make rescheck reads the drawn rppd units through KLayout's device extraction,
drops shorted dummies, rounds every W and L once to integer nanometres, pairs
drawn and schematic units in the exact order of (L, W), and holds each pair to
10 nm. It prints the mismatched and unpaired counts and fails on anything it
cannot read.

make size starts from the 0.5 uA bias unit, assigns every branch current by KCL
from the netlists' mirror ratios, derives gm1 = 2 pi GBW Cc, checks the gain,
phase margin, supply current and pair headroom demands of the plan from the
tables, and prints each device's current, gm/ID and width beside the netlist's.
A demand that the design still misses fails unless signoff/pending lists it as
size_NAME, and a listed demand that is met fails too.

### Trim tool

    python -m knitbandgap.trim --vref 0.6031 --temp 27 [--code 32]

prints the code for one part from its Vref reading at code 32 (or at --code), as
decimal and as the levels of TRIM5 to TRIM0, with the predicted residual at 27 C
and 1.2 V, here from the model's nominal parameters (knitbandgap/nominal.toml,
model bench at tt on 1d7ea54, extracted core):

    code = 36
    TRIM5..TRIM0 = 100100
    predicted_residual_mv = -0.077

The part's Vref is taken as the nominal model's curve scaled by one factor, so
the ladder's ratios carry it from code to code and, for a reading away from
27 C, the model's temperature curve brings it back to 27 C. A missing, garbled,
NaN or infinite reading, a temperature outside 0 to 85 C, a code outside 0 to 63
or a part that no code brings within 600 +- 1.5 mV exits non-zero with one line
and prints no code. The nominal parameters are knitbandgap/nominal.toml, written
by `make nominal` from the model bench at tt.

### Verilog-A model

model/knitbandgap.va has the macro's pins and the core's own equations: VBE of
Q1 and Q2 in the form vg0 (1 - T/T0) + vbe0 T/T0 - eta vT ln(T/T0) plus the
diode's current term, VB = VA + Vos of the amplifier, the branch current
VBE1/R2 + (VBE1 - VBE2 + Vos)/R1, M3 at M1's current moved by M3's own
source-drain voltage, R3 over the ladder from its unit counts with each closed
switch's share, and VREF as that current into R3 and the ladder, so that its
output resistance and a load on the pin act as on the transistors. A trim pin
reads as 1 above VDD/2. It is continuous-time only.

The model bench (`python -m knitbandgap.model`, bench model) derives every
parameter at each corner from block simulations through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST: Q1 and Q2 alone at forced currents over temperature, the
resistor strings with their pins at the core's voltages, M1 alone against its
source-drain voltage, the amplifier with its bias and a servo that holds its
output at the mirror's gate, and the ladder at code 0 and each single-bit code
over temperature and supply. The mirror ratio of M3 to M1 and the ladder's unit
counts are design data. It then simulates the whole macro at 0, 27, 55 and 85 C,
1.08, 1.2 and 1.32 V and codes 0, 16, 31, 32, 33, 48 and 63, runs the compiled
model at the same points, and prints error_max_mv. It never fits the model to
the macro's Vref. At code 32, 27 C and 1.2 V it also loads VREF with 60 Mohm on
both and prints the output resistance of each (161.30 kohm on the extracted core,
161.29 kohm in the model at tt, CI run of f93ab86).

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| VREF | output | 600 mV after trim; unbuffered top of R3 |
| TRIM0 to TRIM5 | input | trim code, TRIM5 the MSB; a pin at VDD is a 1; code 32 is untrimmed |

VREF has an output resistance of 161 kohm at tt, 176 kohm at slow_cold and 147 kohm at
fast_hot (psrr bench, rout_kohm at 10 Hz, extracted core, same run as the results above),
and may drive up to 5 pF with no DC load. A DC load of 10 nA already moves it by
1.6 mV, more than the trimmed accuracy, so the ADC reference input and the
electrode bias must be fed through a buffer outside the macro. Each trim code
step lowers Vref by about 0.79 mV.

## Documents

- doc/datasheet.rst: the datasheet, with the production trim procedure and the main curves.
- doc/design_review.rst: findings of the plan's review, with the bench that covers each.
- doc/failures.rst: design failures met, with cause and fix, and the mismatch runs outside CI.
- doc/crossings.rst: each block's shortest bench at the crossings of the ranges.
