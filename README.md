# knitbandgap

knitbandgap is a trimmed 600 mV bandgap reference for IHP SG13G2, delivered as a
hard macro. It supplies the ADC reference and the electrode bias of a wearable
biopotential chip from a 1.08 to 1.32 V supply over 0 to 85 C. After one trim at
room temperature, Vref lies within 1.5 mV of 600 mV at 27 C and within 4 mV over
supply and temperature. A power-down pin switches it off to a few nanoamperes and
back on within 11 us. The macro measures 384 by 426.8 um, with VREF, TRIM0 to TRIM5,
SLOPE0 to SLOPE4 and PD on its lower edge and VDD and VSS rails reaching its left and right edges,
and comes with a LEF abstract and a SystemVerilog module. The circuits are
hand-written SPICE on the kit's own devices, and the benches are plain ngspice
decks.

## Design

The core is a Banba current-mode bandgap. Three equal PMOS sources share the
gate VG. The amplifier holds VA equal to VB, so each branch carries
I = VBE1/R2 + VT ln 8 / R1, and Vref = R3 I. The trim ladder forms the bottom of
R3, so a code scales Vref without touching the balance of R2 against R1.

A second trim sets the slope. R2a and R2b each end in a 5-bit rppd ladder, and a
third ladder sits between R3 and the trim ladder; pin SLOPEi shorts segment i of
all three. A shorter R2 steepens the CTAT term by about 4.3 ppm/C a
code, while the foot segment shortens R3 in the ratio of the CTAT current to the
branch current, so Vref at 27 C stays within half a millivolt. Code 16 is the
untrimmed setting, from which the ladders reach about 65 ppm/C each way.

```
 VDD ──┬─────────────┬─────────────┬──────────────┬─────────────────────┐
       │ knit_mirror M1            M2             M3 (gate VG)         │
       │             │VA           │VB            │VREF ──► pin, 5 pF  │
 knit_startup ──► VA │      ┌──────┤              │                    │
 (senses VB - VQ2,   │      R1     │             R3 (36 units)         │
  lifts VA)          Q1     │VQ2  R2a   R2b       │FOOT                │
                  (48 u)   Q2      │R2A  │R2B    knit_slope: foot      │
                     │   (384 u)  knit_slope:    ladder ◄── SLOPE4..0  │
                     │      │     two R2 ladders  │LAD                 │
                     │      │      │     │       knit_trim: 6 binary   │
                     │      │      │     │       segments ◄── TRIM5..0 │
 VSS ────────────────┴──────┴──────┴─────┴────────┴─────────────────────┘
 knit_bias (PTAT, own start-up) ─► NB ─► knit_amp + knit_pair:
   NMOS pair, PMOS mirror load, PMOS second stage, Miller Cc with Rz
   VG = A (VB - VA)
 PD ─► knit_bias (inverter) ─► PDB ─► knit_mirror, knit_amp, knit_startup
```

| Block | Files | Contents |
|---|---|---|
| knit_mirror | spice/knit_mirror.spice, layout/knit_mirror.py | M1 to M3, 28/14 um PMOS at 3.5 uA each, drawn as one row A B C C B A with end dummies; the PD pull-up on VG beside the row |
| knit_npn | spice/knit_npn.spice, layout/knit_npn.py | Q1 of 48 and Q2 of 384 npn13G2 units (typed out by spice/knit_npn.py), drawn in common centroid with a dummy ring |
| knit_res | spice/knit_res.spice, layout/knit_res.py | R1 (8 units), R2a and R2b (65 each, their lower ends R2A and R2B brought out) and R3 (36) from one 4.17 kohm rppd unit (typed out by spice/knit_res.py), drawn interleaved with end dummies |
| knit_pair | spice/knit_pair.spice, layout/knit_pair.py | NMOS input pair, 60/15 um each, drawn cross-coupled with end dummies |
| knit_amp | spice/knit_amp.spice, layout/knit_amp.py | tail, load mirror (drawn A B B A over B A A B), second stage with its PD series device, 8 pF MIM in four plates and a nulling rppd of four straight units |
| knit_bias | spice/knit_bias.spice, layout/knit_bias.py | PTAT bias of 0.5 uA with its own start-up, MB1 : MB2 = 1 : 8 in one centred row, RB of eight straight rppd units; the PD inverter, pull-ups, pull-downs and series device |
| knit_startup | spice/knit_startup.spice, layout/knit_startup.py | lifts VA while the voltage across R1 is below n VT ln 2; detector pair MA : MB = 1 : 2 side by side |
| knit_trim | spice/knit_trim.spice, layout/knit_trim.py | 6-bit rppd ladder with sg13_lv switches (typed out by spice/knit_trim.py), 68 units of one orientation in two rows, each switch at its segment |
| knit_slope | spice/knit_slope.spice, layout/knit_slope.py | three 5-bit rppd ladders with sg13_lv switches on SLOPE0 to SLOPE4 (typed out by spice/knit_slope.py): R2a's and R2b's of 797 ohm units interleaved unit by unit in one row, and the foot ladder of 248 ohm units, from FOOT to LAD, below them |
| knit_core | spice/knit_core.spice | mirrors, diodes and resistors, wiring only |
| knitbandgap | spice/knitbandgap.spice, layout/knitbandgap.py | the macro: the eight leaves placed, VDD and VSS rails, a substrate ring and straight Metal4 and Metal5 wires |
| views | layout/knitbandgap_lef.py, verilog/knitbandgap.sv | the LEF abstract, written from the GDS, and the module for SoC netlists |

### Power-down

PD at VDD powers the macro down, and PD at VSS runs it. The inverter in
knit_bias makes PDB. In power-down NB and SU are pulled to VSS, the bias mirror's
gate PB and the core's gate VG to VDD, and the bias leaker is cut at its top. A
pull-up alone would leave an NMOS with its gate at VSS and the whole supply
across it, so a series NMOS gated by PDB sits below each pulled-up node: XMC
below PB (over XMB2 and the bias kick) and XMNS below VG (over the second stage's
sink). The start-up's detector output is held at VDD, which keeps the core kick
off and both inverters at the rails. With M3 off, VREF falls to VSS through R3
and the ladder, and the ladder's switches see no voltage.

On release the bias restarts from its leaker within about 1 us, the start-up's
kick fires from SU while the bias is still dead and then from its detector, and
the amplifier takes the core up at its own slew rate. `make size` adds up the
leakage of every path left in power-down at tt and at fast_hot against the
budgets of 10 and 200 nA.

## Results

The figures below come from the sign-off run `signoff run signoff/knitbandgap.toml`
of commit cd98f0d, at slope code 16. Every row simulates all nine leaves from their extracted
layouts: knit_npn from the project's own extraction (signoff's, with self-heating
off and the shorted dummies dropped) and the other seven from signoff's Magic
extraction. A run's cells.spice holds the nine extracted subcircuits, no
estimated wire load, and 432 npn13G2 units, each with selft=0. The leaves are
joined by the schematic's wiring here, and the drawn macro, wires included, is
simulated whole in its own configuration (see "The macro extracted whole" below).
Corners are tt (1.2 V, 27 C), slow_cold (ss,
1.08 V, 0 C, resistors, capacitors and bipolars wcs) and fast_hot (ff, 1.32 V,
85 C, all bcs). In that run every locked row is met and the
four planted faults are caught. Two own rows miss and stand in signoff/pending,
so that run ends in SIGNOFF OPEN: the room trim's step and span at the slope
codes' ends (below). The stretch row
on noise is missed and gates nothing. It stays in signoff/pending with the plan's
amplifier gain budget, which make size holds. The first release's
column gives the sign-off run of 4a4ee51, with only the npn array, the resistors
and the pair drawn and no power-down. The datasheet (doc/datasheet.rst) gives
the same figures as minimum, typical and maximum.

| Row | Limit | tt | slow_cold | fast_hot | Second release, run of 707a55c (tt / slow_cold / fast_hot) | Status |
|---|---|---|---|---|---|---|
| untrimmed Vref sigma, 50 seeds (mV) | at most 4 | 3.32 |  |  | 3.33 | met |
| trim span below code 32 (mV) | at least 24 | 24.41 | 24.33 | 24.30 | 24.48 / 24.38 / 24.38 | met |
| trim span above code 32 (mV) | at least 24 | 25.07 | 24.91 | 24.99 | 25.14 / 24.95 / 25.08 | met |
| largest trim step (mV) | at most 0.8 | 0.790 | 0.787 | 0.791 | 0.792 / 0.789 / 0.794 | met |
| smallest trim step (mV) | at least 0.01 | 0.713 | 0.663 | 0.731 | 0.716 / 0.665 / 0.733 | met |
| largest trim step, ff and bcs at 1.32 V and 0 C (mV) | at most 0.8 |  |  | 0.7993 |  | met (own row) |
| trim span below and above code 32, ff and bcs at 1.32 V and 0 C (mV) | at least 24 |  |  | 24.63 and 25.33 |  | met (own rows) |
| smallest trim step, ff and bcs at 1.32 V and 0 C (mV) | at least 0.01 |  |  | 0.742 |  | met (own row) |
| lowest reachable Vref (mV) | at most 588 | 573.7 | 576.6 | 571.4 | 574.4 / 577.2 / 572.0 | met |
| highest reachable Vref (mV) | at least 612 | 623.2 | 625.8 | 620.7 | 624.0 / 626.6 / 621.5 | met |
| trimmed Vref, 30 seeds (mV) | 598.5 to 601.5 | 599.61 to 600.33 |  |  | 599.62 to 600.39 | met |
| trimmed Vref, nominal (mV) | 598.5 to 601.5 | 599.62 (code 30) |  |  | 600.37 (code 30) | met |
| box temperature coefficient (ppm/C) | at most 50 | 13.7 | 2.2 | 21.9 | 13.3 / 2.0 / 21.8 | met |
| supply rejection at 1 kHz (dB) | at least 45 | 60.7 | 55.8 | 60.1 | 58.3 / 57.3 / 57.6 | met |
| supply rejection at 1 kHz, fast_hot at 1.08 V (dB) | at least 45 |  |  | 50.6 | 48.5 | met (own row) |
| phase margin, 5 pF on VREF (deg) | at least 55 | 78.5 | 80.0 | 75.4 | 78.6 / 79.2 / 75.4 | met |
| start-up settling, worst of ramp and held start (us) | at most 50 | 12.59 | 16.66 | 10.94 | 12.59 / 16.65 / 10.95 | met |
| bias start-up settling (us) | at most 50 | 10.21 | 10.21 | 10.19 | 10.21 / 10.21 / 10.19 | met |
| Vref at the end of each start-up (mV) | 580 to 620 | 598.2 | 601.0 | 595.7 | 598.9 / 601.7 / 596.4 | met (own row) |
| supply current (uA) | at most 24 | 18.64 |  |  | 18.64 | met |
| envelope, 1.08 to 1.32 V, 0 to 85 C (mV) | at most 4 | 1.22 | 0.41 | 1.65 | 0.55 / 0.50 / 1.06 | met |
| envelope, 10 seeds, each at its own trimmed code (mV) | at most 4 | 0.50 to 1.82 |  |  | 0.60 to 1.89 | met (own row) |
| supply current in power-down (nA) | at most 10 at tt, 200 at every corner | 4.63 | 0.42 | 118.1 | 4.63 / 0.42 / 118.1 | met (own rows) |
| wake time from PD's falling edge (us) | at most 50 | 9.85 | 9.51 | 6.49 | 9.84 / 9.51 / 6.48 | met (own row) |
| PD through the supply ramp, released 20 us after it (us) | at most 50 | 9.91 | 9.59 | 6.57 | 9.95 / 9.60 / 6.57 | met (own row) |
| 200 ns PD pulse on a running part (us) | at most 50 | 4.86 | 5.82 | 4.60 | 4.85 / 5.87 / 4.66 | met (own row) |
| PD held 1 ms at 1.08 V, then released (us) | at most 50 | 10.47 | 9.67 | 6.19 | 10.49 / 9.67 / 6.20 | met (own row) |
| model against transistors, 84 points (mV) | at most 1 | 0.216 | 0.249 | 0.220 | 0.122 / 0.139 / 0.129 | met at tt, printed at the others (own stretch row) |
| trim tool's code against the search's, 30 seeds (codes) | at most 1 | 0 on 30 seeds |  |  | 0 on 29 seeds, 1 on seed 4 | met (own row) |
| abs(Vref - 600 mV) at the trim tool's code, 30 seeds (mV) | at most 1.5 | 0.391 |  |  | 0.401 | met (own row) |
| worst-seed temperature coefficient, 30 seeds (ppm/C) | at most 80 (stretch) | 56.2 |  |  | 55.9 | met |
| output noise, 10 Hz to 10 kHz (uVrms) | at most 50 (stretch) | 78.4 | 81.6 | 75.1 | 78.5 / 79.2 / 75.3 | missed |

Against the second release, the slope trim and the shorter ladder unit moved the
figures at slope code 16 little. R3 gave one unit to the foot ladder, whose 3.8
kohm at code 16 stands in series with it, and the ladder's unit is 0.44% shorter,
so Vref at code 32 lies 0.75 mV lower at tt (598.12 against 598.87 mV), and the
trim steps and spans are at most 0.3% smaller. Supply rejection rose by up to
2.5 dB and the envelope at tt and fast_hot grew by about 0.6 mV, mostly because
the nominal trimmed code sits 0.38 mV below 600 mV at 27 C where it sat 0.37 mV
above.

### Slope trim

The slope bench reads Vref at trim code 32 at 0, 27 and 85 C for each of the 32
slope codes, and the box slope of each code is Vref at 85 C less Vref at 0 C over
Vref at 27 C and 85 K (sign-off run of cd98f0d, every leaf extracted):

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| slope step between neighbouring codes, smallest (ppm/C) | at least 3 | 3.88 | 3.74 | 3.28 |
| slope step between neighbouring codes, largest (ppm/C) | at most 6 | 4.42 | 4.26 | 5.51 |
| slope reach above code 16 (ppm/C) | at least 60 | 64.9 | 63.6 | 65.5 |
| slope reach below code 16 (ppm/C) | at least 60 | 63.5 | 62.6 | 62.8 |
| Vref at 27 C over the 32 codes, from code 16's (mV) | at most 1.5 | 0.89 | 1.02 | 0.93 |
| box slope at code 16 (ppm/C) | | -13.4 | -1.0 | -21.3 |

Every slope step falls as the code rises. The room trim's rows are judged at
slope code 16. At slope codes 0 and 31 the core's current moves by about 2%, and
so does the room step: the trim span below code 32 at slope code 0 is 23.82,
23.68 and 23.81 mV and the largest step at slope code 31 is 0.809, 0.809 and
0.812 mV at tt, slow_cold and fast_hot, against 24 and 0.8 mV. Both stand in
signoff/pending. The span above code 32 at slope code 0 (24.24 mV at the least)
and the span below at slope code 31 (24.93 mV) meet their limits. The trim tool
takes the room step at its slope code from the model, so a part is trimmed with
the step that it has.

With ff devices, passives and bipolars bcs, 1.32 V and 0 C, where a closed
switch keeps the least of its segment and the unit stands largest against R3,
the largest trim step is 0.7993 mV (code 62 to 63), the mean step 0.7930 mV,
and the spans below and above code 32 are 24.63 and 25.33 mV (rows
trim_*_fast_cold, trim bench at slope code 16, every leaf extracted, sign-off run of cd98f0d).
The ladder's unit is 3.135 um long for this crossing. Every trim row at slope
code 16 holds at the 14 crossings of the ranges, with the largest step 0.7993 mV
and the smallest span 24.04 mV at ff, bcs, 1.08 V and 85 C (Crossings of the
ranges, "Trim ladder").

### Two-temperature trim

The two-temperature bench reads each part at trim code 32 and slope code 16 at
27 and 85 C and 1.2 V, runs the trim tool on the two readings, and simulates the
part at the tool's codes over 1.08 to 1.32 V and 0 to 85 C. The columns before
the second trim are the same part at the code that its room reading alone gives
(CI run of 448f57c, every leaf extracted; the before columns came from that
run's bench, which `make two-temperature` now runs outside CI):

| Part | Trim code | Slope code | Envelope before (mV) | Envelope after (mV) | Box TC before (ppm/C) | Box TC after (ppm/C) |
|---|---|---|---|---|---|---|
| tt, seed 1 | 29 | 6 | 1.70 | 0.61 | 40.9 | 2.7 |
| tt, seed 2 | 29 | 10 | 1.03 | 0.47 | 27.4 | 4.2 |
| tt, seed 3 | 33 | 13 | 0.47 | 0.21 | 11.2 | 2.8 |
| tt, seed 4 | 36 | 19 | 0.62 | 0.42 | 13.2 | 2.9 |
| tt, seed 5 | 23 | 9 | 1.14 | 0.58 | 32.4 | 4.7 |
| tt, seed 6 | 25 | 14 | 0.43 | 0.31 | 9.8 | 3.2 |
| tt, seed 7 | 41 | 20 | 0.65 | 0.18 | 19.3 | 3.5 |
| tt, seed 8 | 29 | 12 | 0.76 | 0.41 | 17.4 | 3.1 |
| tt, seed 9 | 32 | 9 | 1.28 | 0.49 | 30.1 | 3.1 |
| tt, seed 10 | 28 | 12 | 1.40 | 0.38 | 19.0 | 4.4 |
| slow_cold, nominal | 33 | 17 | 0.53 | 0.46 | 2.2 | 5.1 |
| fast_hot, nominal | 27 | 10 | 1.51 | 0.47 | 21.9 | 4.6 |
| slow_cold, seed 1 | 33 | 11 | 1.16 | 0.64 | 27.7 | 8.0 |
| slow_cold, seed 2 | 33 | 14 | 0.47 | 0.33 | 14.5 | 6.8 |
| slow_cold, seed 3 | 37 | 18 | | 0.22 | | 6.7 |
| fast_hot, seed 1 | 26 | 3 | 2.13 | 0.81 | 49.3 | 5.7 |
| fast_hot, seed 2 | 27 | 7 | 1.46 | 0.52 | 35.6 | 4.2 |
| fast_hot, seed 3 | 31 | 11 | 1.09 | 0.52 | 19.1 | 4.0 |

The limits are 1.2 mV and 20 ppm/C after the second trim. Every part read in that
run met them, with at most 0.81 mV and 8.0 ppm/C. The third slow_cold seed did not
finish there: its start-ups at 85 C stopped at every step then tried, and the run
was ended; the start-up without the ramp that carried the first seed's readings is
now tried first (doc/failures.rst). Its row comes from the CI run of 45d3033, which
no longer simulates the part before the second trim; there every part again met
both limits, with at most 0.80 mV and 8.0 ppm/C (box TC from six temperatures).

In the sign-off run of cd98f0d, with the ladder's unit at 3.135 um, every part
met both limits after the second trim: at most 0.76 mV and 4.7 ppm/C for the ten
tt seeds, 0.34 and 0.32 mV (5.1 and 4.5 ppm/C) for the nominal part at slow_cold
and fast_hot, and at most 0.68 mV and 8.2 ppm/C for the three seeds at each of
those corners. The columns before the second trim were not run again.

Every operating point is the end of a simulated start-up from a 10 us supply
ramp (ngspice's transient operating point, gear integration, reltol 1e-4, and
1e-6 in the psrr, loop and noise benches), so sign-off notes that the operating
points came from a transient. The trim bench steps the code in one transient that
begins with such a start-up. In the command benches, a start-up that stops with
"timestep too small" is run again with the supply on from the start, and then
at finer steps (doc/failures.rst).
The open items, with their reasons, are listed in signoff/pending.

The configuration carries four planted circuit faults, each a patch under
tests/faults that sign-off applies to a copy: slope_bits_reversed (R2b's slope
ladder with its bits in the reverse order, in the netlist script and the layout
script alike, caught by the slope step row at -202 ppm/C), trim_switches_one_width (every
trim switch at the LSB width, in the netlist script and the layout script alike,
caught by the trim step row), mirror_m3_length (M3 of the core mirror 15 um long
against 14 um for M1 and M2, schematic and drawing alike, which the model takes
as equal, caught by the model row) and startup_kick_phase (the start-up's
power-down input wired to PD instead of PDB, which holds the core kick off while
the part runs and leaves the core at rest after a release at slow_cold, caught by
the wake row).

Runs outside CI are recorded in doc/failures.rst (mismatch on seeds outside the
CI's set, `make mismatch`) and doc/crossings.rst (the crossings of the ranges,
`make crossings`).

### The macro extracted whole

The macro's own configuration (`signoff run signoff/knitbandgap_macro.toml`, sign-off
run of commit cd98f0d, SIGNOFF PASS) passes the kit's DRC, signoff's LVS of the drawn
macro against spice/knitbandgap.spice and every leaf, extraction, the LEF check,
the project's rule script and rescheck of all 347 rppd units (382 drawn, 35 of
them shorted dummies). Its rows simulate the flat extraction of the whole macro,
wires and rails included, with selft=0 on all 432 npn13G2 units (written by
layout/npn_selft.py from signoff's extraction), at trim code 32 and slope code 16.
The extraction is capacitance only, so the DC rows (trim steps and span,
temperature coefficient, envelope) equal those of the leaves joined by the
schematic's wiring, and the rows that the wiring can move are run again here.

| Row | Limit | tt | slow_cold | fast_hot | Leaves joined by the schematic (tt / slow_cold / fast_hot) |
|---|---|---|---|---|---|
| phase margin, 5 pF on VREF (deg) | at least 55 | 77.8 | 80.6 | 78.0 | 78.5 / 80.0 / 75.4 |
| supply rejection at 1 kHz (dB) | at least 45 | 61.6 | 56.1 | 59.2 | 60.7 / 55.8 / 60.1 |
| start-up settling, worst of ramp and held start (us) | at most 50 | 12.57 | 16.74 | 10.80 | 12.59 / 16.66 / 10.94 |
| bias start-up settling (us) | at most 50 | 10.23 | 10.24 | 10.21 | 10.21 / 10.21 / 10.19 |
| Vref at the end of each start-up (mV) | 580 to 620 | 598.2 | 601.0 | 595.6 to 595.7 | 598.2 / 601.0 / 595.7 |
| supply current (uA) | at most 24 | 18.64 | | | 18.64 |
| supply current in power-down (nA) | at most 10 at tt, 200 at every corner | 4.62 | 0.32 | 118.1 | 4.63 / 0.42 / 118.1 |
| wake time from PD's falling edge (us) | at most 50 | 8.38 | 9.52 | 6.25 | 9.85 / 9.51 / 6.49 |
| PD through the supply ramp, released 20 us after it (us) | at most 50 | 8.45 | 9.59 | 6.32 | 9.91 / 9.59 / 6.57 |
| 200 ns PD pulse on a running part (us) | at most 50 | 4.89 | 5.98 | 4.45 | 4.86 / 5.82 / 4.60 |
| PD held 1 ms at 1.08 V, then released (us) | at most 50 | 9.14 | 9.64 | 5.88 | 10.47 / 9.67 / 6.19 |
| Vref at the end of each mode change (mV) | 580 to 620 | 598.2 | 601.0 | 595.4 to 595.7 | 598.2 / 601.0 / 595.4 to 595.7 |
| trimmed Vref, nominal (mV) | 598.5 to 601.5 | 599.62 (code 30) | | | 599.62 (code 30) |

The loop bench of the macro (knitbandgap.macro_loop) cuts the flat netlist at the
amplifier's output: the 21 devices that touch VG and also DP or a net inside
knit_amp (the second stage's 16 fingers, its power-down series device and the four
Miller plates) move that terminal onto VGO, and the seven mirror fingers and the
PD pull-up stay on VG, as in the schematic's loop bench. The start-up phase fault
(startup_kick_phase) patches the macro's layout script as well as its schematic,
and its build draws and extracts the macro again: on the extracted macro the core
then never wakes at two corners (80 us against 50).

## Layout

Every leaf is drawn by its own gdstk script under layout/ (`make layout` writes
build/gds/CELL.gds); the scripts share one table of the kit's layer numbers,
layout/layers.py. Each leaf is signed off in its own configuration of kind analog
(signoff/CELL.toml), with the kit's DRC, signoff's LVS and extraction, a row on
the leaf alone that measures what its drawing can spoil, and the project's own
rule checks (layout/rules.py): the farthest point of an N+ area from a substrate
tie (LU.b, at most 20 um) and the spacing beside wide metal. The leaves with rppd
units also run rescheck. The PNGs are made from the GDS by layout/picture.py.

| Leaf | Area (um2) | Wiring capacitance (fF) | Row on the leaf alone | LU.b distance (um) |
|---|---|---|---|---|
| knit_npn | 27,478 (178.2 x 154.2 um) | 1,012 | VBE(Q1) - VBE(Q2) sigma, 30 seeds: 0.40 mV (at most 0.5) | 2.1 |
| knit_res | 29,167 (130.5 x 223.5 um) | 2,133 | rescheck: 0 mismatched, 0 unpaired of 174 units (21 shorted dummies) | no N+ area |
| knit_pair | 4,137 (97.6 x 42.4 um) | 271 | input offset sigma, 30 seeds: 0.215 mV (at most 0.25) | 9.95 |
| knit_mirror | 3,164 (126.0 x 25.1 um) | 218 | I(M2)/I(M1) and I(M3)/I(M1) sigma, 30 seeds: 0.137 and 0.119% (at most 0.18); nominal ratios within 0.035% (at most 0.05) | no N+ area |
| knit_amp | 9,506 (77.6 x 122.5 um) | 303 | the load mirror's share of the input offset, sigma of 30 seeds: 0.148 mV (at most 0.213); rescheck of Rz: 0 mismatched, 0 unpaired | 8.6 |
| knit_bias | 3,838 (75.4 x 50.9 um) | 208 | bias current 0.517 uA at tt (0.45 to 0.55), 0.402 and 0.731 uA at slow_cold and fast_hot (within 5% of the schematic); supply current in power-down 12.3 nA at fast_hot (at most 50); rescheck of RB: 0 mismatched, 0 unpaired | 9.2 |
| knit_startup | 1,163 (52.4 x 22.2 um) | 86 | detector flip point VB - VQ2: 23.9, 24.5 and 27.3 mV (13.6 to 35.3) | 7.8 |
| knit_trim | 5,760 (184.8 x 31.2 um) | 322 | largest step against the mean, every code: 1.0071, 1.0067 and 1.0124 (at most 1.033); rescheck: 0 mismatched, 0 unpaired of 68 units | 12.94 |
| knit_slope | 7,813 (205.0 x 38.1 um) | 432 | R2a's ladder against R2b's at every code: at most 0.0018, 0.0020 and 0.0038% apart (at most 0.1); largest step against the mean, R2 ladder 1.0042, 1.0063 and 1.0071, foot ladder 1.0052, 1.0087 and 1.0071 (at most 1.2); rescheck: 0 mismatched, 0 unpaired of 93 units | 16.69 |

The leaves cover 92,027 um2 in all. Each passes DRC, LVS and extraction with no
wide-metal spacing violation (`signoff run signoff/CELL.toml` on commit 6ba4601
for the six leaves that the slope trim left alone, in the CI run of 448f57c
for knit_res and knit_slope, and on commit cd98f0d for knit_trim, SIGNOFF PASS for all nine), and the rows in the
table are those runs' figures on the extracted leaf. A row held to the kit's own mismatch figure catches a gross
slip only: the amplifier's load-offset row still passed with the load mirror at
half its area on a scratch copy (0.208 against 0.213 mV), and no mismatch row sees
placement, which the centroid figures that the scripts print stand for. The configuration of knit_res
carries the layout fault res_unit_lengths (two units of one R3 string drawn 31
and 33 um long, which signoff's LVS merges into an equal series pair), caught by
the rescheck row. Those of knit_trim and knit_mirror carry their circuit faults,
each patching the leaf's schematic and its layout script alike, and knit_slope's
carries slope_bits_reversed (R2b's ladder with its bits in the reverse order),
caught by its ladder row at 724 to 768% apart.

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

![knit_mirror](doc/layout_knit_mirror.png)

knit_mirror draws M1, M2 and M3 as two 14/14 um fingers each in one row,
A B C C B A, on three diffusion islands with a drawn VDD source shared inside each,
and an all-VDD dummy at each end. The drain buses of VA, VB and VREF each lie
between two VDD buses, so the three carry the same wiring (22.6 fF each). The PD
pull-up sits above the row.

![knit_amp](doc/layout_knit_amp.png)

knit_amp draws the load mirror as two rows of four 12/8 um fingers (A B B A over
B A A B) with end dummies, the second stage as two rows of eight 12/2 um fingers,
the tail and the sink in one NMOS row, Rz as four horizontal rppd units with end
dummies, and the Miller capacitor as four 36.5 um MIM plates in a square.

![knit_bias](doc/layout_knit_bias.png)

knit_bias draws MB1 and MB2 as nine equal 8/2 um fingers in one row, MB1 in the
middle, with a dummy at each end, RB as eight horizontal 1 x 70 um rppd units with
a dummy at each end, and the PMOS mirror, leaker and power-down devices in one
well.

![knit_startup](doc/layout_knit_startup.png)

knit_startup draws the detector pair as three equal 4/4 um fingers, B A B, with a
dummy at each end, so the 1 : 2 ratio is set by identical fingers, and the loads
and inverters above it in one well.

![knit_trim](doc/layout_knit_trim.png)

knit_trim draws the 68 ladder units in two rows of one orientation with a dummy
at each row end, the LSB segment on VSS, and each switch in the channel between
the rows at its own segment's two ends. TRIM0 to TRIM5 are labelled in order on
the upper edge.

### The assembled macro

![knitbandgap](doc/layout_knitbandgap.png)

layout/knitbandgap.py places the nine leaves' GDS and lays every wire between
them as a straight piece. The diodes (mirrored, so their VA and VQ2 buses face the
channel), the resistors and the trim ladder (turned upright, LAD facing R3) fill
the upper part; the bias, the start-up, the input pair, the mirror and the
amplifier the lower part, and knit_slope, at 205 um the longest leaf, a row of its
own along the lower edge, where the slope bits drop straight to their pins. Its
R2A, R2B, FOOT and LAD ends rise to trunks of their own at the bottom of the
channel, which reach R2a's and R2b's lower ends, R3's lower end and the trim
ladder's top. Each leaf port rises on a via stack to a Metal4 branch,
and the branches of one net meet on a Metal5 trunk in the channel between the two
parts, where VA, VB and VQ2 run side by side next to VREF. VREF and PD leave on
Metal4 to the lower edge on their own columns, far from each other and from the
trim bits, which come down on six columns 4 um apart beside the ladder; PD comes
down at the left, beside the slope bits. VDD is a
3 um Metal5 rail under the trunks and VSS a 3 um Metal5 rail along the lower
edge; both reach the left and right edges, and a Metal5 VSS trunk and two Metal4
straps over a substrate ring join VSS around the macro. knit_mirror's substrate
ring is tied through the substrate to the macro's ring.

The outline is 384 x 426.8 um (163,891 um2, of which the leaves fill 92,027 um2).
Signoff's extraction gives 5,488 fF of wiring capacitance for the whole macro,
of which about 500 fF is the wiring between the leaves (sign-off run of cd98f0d). The
farthest N+ area lies 16.69 um from its substrate tie, and no wide-metal spacing
is violated.

| Pin | Edge | Layer | Position (um, from the lower left corner) |
|---|---|---|---|
| VDD | left and right | Metal5 | rail from y = 174.0 to 177.0 |
| VSS | left and right | Metal5 | rail from y = 3.5 to 6.5 |
| PD | lower | Metal4 | x = 20.10, 0.38 um wide |
| SLOPE0 to SLOPE4 | lower | Metal4 | x = 37.34 to 93.34 in steps of 14, SLOPE0 first, 0.38 um wide |
| VREF | lower | Metal4 | x = 244.00, 0.38 um wide |
| TRIM0 to TRIM5 | lower | Metal4 | x = 359.00 to 379.00 in steps of 4, TRIM0 first, 0.38 um wide |

`make lef` writes build/lef/knitbandgap.lef from the GDS (layout/knitbandgap_lef.py).
Each pin's port is its pin and its straight run to the edge, cut out of the
obstructions on its metal with one routing pitch around it, so a router reaches
every pin; a rail is a port whole. The obstructions cover every other piece of
metal. verilog/knitbandgap.sv declares the module with the macro's ports for SoC
netlists; yosys reads it with read_slang in the tests.

## Use

The project needs the `signoff` command, the project's sign-off tool, on the
PATH, with ngspice, OpenVAF and the ihp-sg13g2 kit under PDK_ROOT. Only a run
whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN
has failed only on the open items listed in signoff/pending.

    make layout      # every leaf and the macro, build/gds/CELL.gds, each from its own script
    make extract     # the project's own extractions of knit_npn and of the macro, from signoff's
    make lef         # the macro's LEF abstract, build/lef/knitbandgap.lef
    make rescheck    # W and L of every drawn rppd unit against the schematic, in every leaf and the macro
    make model       # the Verilog-A model, build/model/knitbandgap.osdi (OpenVAF)
    make tables      # gm/ID, gm/gds and fT of sg13_lv nmos and pmos at three corners, build/tables/
    make size        # branch currents, gm1, gain and phase-margin demands and widths against the netlists
    make signoff     # every configuration in signoff/, whole
    make test        # the tests of the project's own tooling (pytest)
    make plots       # the datasheet's curves, doc/plot_*.png, from fresh runs of the extracted core
    make nominal     # the model parameters that the trim tool reads, from the model bench at tt
    make two-temperature  # the two-temperature parts with their figures before the second trim

While designing, `make sim BENCH=trim CORNER=slow_cold` runs one bench at one
corner. `make crossings` and `make mismatch` repeat the recorded runs outside CI.
`.ci/run` builds the Python environment (numpy, scipy, pytest, gdstk, klayout and
matplotlib, pinned in requirements.txt), regenerates the typed-out netlists, draws
and extracts the leaves, compiles the model, runs make size and the tests, then the
whole sign-off of every configuration, and prints the open items.

make rescheck reads the drawn rppd units of knit_res, knit_trim, knit_amp and
knit_bias through KLayout's device extraction, drops shorted dummies, rounds every
W and L once to integer nanometres, pairs drawn and schematic units in the exact
order of (L, W), and holds each pair to 10 nm. It prints the mismatched and
unpaired counts, exits 1 on any mismatched or unpaired unit, and exits 2 on
anything it cannot read. The sign-off benches run it with --counts, which prints
the counts and leaves them to the rows. For the macro it reads the schematic's
whole hierarchy (the files of the children given after --include), each
subcircuit once per instance. An extracted netlist is read as well: signoff's
capacitance extraction, or its rc extraction, whose rppd lines carry postsim=1 and
whose nets are split into NET__PIECE nodes that rescheck joins again. On scratch
rc extractions of knit_res, knit_trim, knit_amp and knit_bias it paired 181, 68,
4 and 8 units with none mismatched or unpaired. The leaves are still signed off
on the capacitance extraction.

make size starts from the 0.5 uA bias unit, assigns every branch current by KCL
from the netlists' mirror ratios, derives gm1 = 2 pi GBW Cc, checks the gain,
phase margin, supply current and pair headroom demands of the plan from the
tables, and prints each device's current, gm/ID and width beside the netlist's.
It also adds up the leakage of every path from VDD to VSS that power-down leaves,
at tt and at fast_hot (ff, 85 C, 1.32 V), from the tables at VGS = 0, taking a
stack of two off devices at the middle voltage where both leak alike, and holds
the sums to 10 and 200 nA. A demand that the design still misses fails unless
signoff/pending lists it as size_NAME, and a listed demand that is met fails too.

### Trim tool

    python -m knitbandgap.trim --vref 0.6031 --temp 27 [--code 32]

prints the code for one part from its Vref reading at code 32 (or at --code) and
slope code 16, as decimal and as the levels of TRIM5 to TRIM0, with the predicted
residual at 27 C and 1.2 V, here from the model's nominal parameters
(knitbandgap/nominal.toml, model bench at tt on the commit that follows 607bb8d, every leaf
extracted):

    code = 36
    TRIM5..TRIM0 = 100100
    predicted_residual_mv = -0.081

The part's Vref is taken as the nominal model's curve scaled by one factor, so
the ladder's ratios carry it from code to code and, for a reading away from
27 C, the model's temperature curve brings it back to 27 C. A missing, garbled,
NaN or infinite reading, a temperature outside 0 to 85 C, a code outside 0 to 63
or a part that no code brings within 600 +- 1.5 mV exits non-zero with one line
and prints no code. A reading that no trimmable part gives at that code and
temperature, such as one typed in millivolts, is refused with the range that the
tool accepts (0.5744 to 0.6271 V at code 32 and 27 C). The nominal parameters are
knitbandgap/nominal.toml, written by `make nominal` from the model bench at tt.

With a second reading the tool trims the slope as well:

    python -m knitbandgap.trim --vref 0.6031 --temp 27 --vref-hot 0.6035 --temp-hot 85

    code = 36
    TRIM5..TRIM0 = 100100
    slope = 20
    SLOPE4..SLOPE0 = 10100
    predicted_residual_mv = +0.050
    predicted_envelope_mv = 0.298
    tester_error_mv = 0.028

Both readings are taken at trim code 32 (or --code), slope code 16 and 1.2 V. The
tool prints both codes in decimal and as pin levels, the predicted residual at
27 C, and the predicted envelope over 1.08 to 1.32 V and 0 to 85 C, of which
tester_error_mv is the tester's share. The part is taken as the nominal model
with R2a, R2b and their slope ladders scaled by one factor and its Vref by
another. A part's slope error is mostly the npn arrays' mismatch, which scales
the PTAT current, and to first order that is the same curve as an R2 error. The
ratio of the readings gives the R2 error and the lower reading the scale. The
slope code is the one that brings the predicted Vref at 0 C and 85 C nearest each
other, and the trim code is then chosen as in the one-reading procedure from the
model at that slope code, whose room step differs from code 16's. The tester's
error is the 25 uV on the difference of the readings plus 0.25 C at each reading
times the part's slope there, divided by the readings' separation and carried
58 C from 27 C to the end of the range. Readings may be given in either order of
temperature. The tool refuses, with one line and no code, a hot reading without
the room one, a missing, garbled, NaN or infinite reading or temperature, a
temperature outside 0 to 85 C, readings less than 20 C apart (where the 25 uV
alone is about half a slope step), readings that no trimmable part gives (with
the range it accepts), a part whose slope stays more than half a step from zero
at the end slope codes, and a part that no trim code then brings within
600 +- 1.5 mV.

### Verilog-A model

model/knitbandgap.va has the macro's pins and the core's own equations: VBE of
Q1 and Q2 in the form vg0 (1 - T/T0) + vbe0 T/T0 - eta vT ln(T/T0) plus the
diode's current term, VB = VA + Vos of the amplifier, the branch current
VBE1/R2 + (VBE1 - VBE2 + Vos)/R1, M3 at M1's current moved by M3's own
source-drain voltage, R2a and R2b each over the slope ladder at the slope code,
and R3 over the trim ladder and the foot ladder, each ladder from its unit counts
(read from the schematics) with each closed switch's share, and VREF as that current into R3 and the ladder, so that its
output resistance and a load on the pin act as on the transistors. A trim pin,
a slope pin and PD read as 1 above VDD/2. PD turns M3's current off, so VREF falls to VSS
through R3 and the ladder, and replaces the supply current with the leakage
ipd0 exp(ipd_t1 (T - T0) + ipd_v1 (VDD - 1.2 V)). It is continuous-time only.

The model bench (`python -m knitbandgap.model`, bench model) derives every
parameter at each corner from block simulations through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST: Q1 and Q2 alone at forced currents over temperature, the
resistor strings with their pins at the core's voltages, M1 alone against its
source-drain voltage, the amplifier with its bias and a servo that holds its
output at the mirror's gate, the trim ladder at code 0 and each single-bit code
over temperature and supply, the three slope ladders alone at code 0 and each
single-bit code over temperature and supply, fed R2's current and the branch
current, with the R2a and R2b ladders in one fit, and every leaf but the diodes
and resistors in power-down with the core's nodes at VSS, whose supply current
gives the leakage fit. The mirror ratio of M3 to M1 and the ladders' unit counts
are design data. It then simulates the whole macro at 0, 27, 55 and 85 C and
1.08, 1.2 and 1.32 V for the trim and slope code pairs (0, 0), (16, 31), (31, 16),
(32, 16), (33, 16), (48, 0) and (63, 31), 84 points, runs the compiled model at
the same points, and prints error_max_mv. It never fits the model to the macro's
Vref. At trim code 32, slope code 16, 27 C and 1.2 V it also loads VREF with
60 Mohm on both and prints the output resistance of each, and it puts both in
power-down at the same point and prints Vref and the supply current of each
(161.10 kohm on the extracted leaves against 161.08 kohm in the model, and
4.55 against 5.45 nA in power-down; the largest error over the 84 points is
0.216 mV, at trim code 63, slope code 31, 1.08 V and 55 C; model bench at tt on
the commit that follows 607bb8d).

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| VREF | output | 600 mV after trim; unbuffered top of R3 |
| TRIM0 to TRIM5 | input | trim code, TRIM5 the MSB; a pin at VDD is a 1; code 32 is untrimmed |
| SLOPE0 to SLOPE4 | input | slope code, SLOPE4 the MSB; a pin at VDD is a 1; code 16 is untrimmed, and each code up lowers the slope by about 4.3 ppm/C |
| PD | input | power-down at VDD level, 1 powers the macro down; tie to VSS when unused, because an open PD leaves the macro off or undefined |

VREF has an output resistance of 161 kohm at tt, 176 kohm at slow_cold and 147 kohm at
fast_hot (psrr bench, rout_kohm at 10 Hz, every leaf extracted, same run as the results above),
and may drive up to 5 pF with no DC load. A DC load of 10 nA already moves it by
1.6 mV, more than the trimmed accuracy, so the ADC reference input and the
electrode bias must be fed through a buffer outside the macro. Each trim code
step lowers Vref by about 0.79 mV.

## Documents

- doc/datasheet.rst: the datasheet, with the production trim procedure and the main curves.
- doc/design_review.rst: findings of the plan's review, with the bench that covers each.
- doc/failures.rst: design failures met, with cause and fix, and the mismatch runs outside CI.
- doc/crossings.rst: each block's shortest bench at the crossings of the ranges.
