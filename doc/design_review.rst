Design review
=============

The plan was reviewed before any design work, a second set of cases was worked
through it later, and a third came from the first cut's netlists, benches and
runs before the core was drawn. Each finding below is a case in which the plan, as
first written, would have failed or come close. The table keeps the failing
case, its severity, the fix, and the bench or run that covers it now.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - slow_cold at 1.08 V, 0 C: a strong-inversion PMOS load leaves the input
       pair 26 to 84 mV of VDS, and the first stage loses most of its gain.
     - blocks rows
     - Load mirror in weak inversion (48/8 um at 0.25 uA a side), so the
       pair keeps its VDS at 1.08 V and 0 C.
     - loop and psrr benches at slow_cold (loop gain and rejection at 1 kHz)
   * - R2
     - tt, nominal: R2/R1 taken from a textbook VBE slope gives 262 ppm/C.
     - blocks tempco
     - R2/R1 set from the kit's own VBE slope in a temperature sweep of the
       whole circuit (R2 = 68 units against R1 = 8).
     - tempco bench at every corner
   * - R3
     - Every corner: an LSB sized without the closed switch's shunt gives a
       23.7 mV low span.
     - blocks trim rows
     - Unit of 222 ohm, switch i of width 96 um / 2^i, so each closed segment
       keeps about 3% of itself and the mean step stays near 0.78 mV.
     - trim bench at every corner
   * - R4
     - slow_cold, code 31 to 32: with the MSB at VSS the carry step grows past
       what the span and step rows allow together.
     - blocks trim rows
     - LSB at VSS and MSB on top, so a switch that loses gate drive shortens
       the carry step.
     - trim bench (step_max_mv, step_min_mv) at every corner
   * - R5
     - tt, 50 seeds: the npn term of the untrimmed sigma is too large with a
       small array.
     - risks untrimmed_sigma
     - Q1 of 48 and Q2 of 384 separate Nx = 1 units, no m.
     - untrimmed bench, 50 seeds at tt
   * - R6
     - slow_cold: with the bias dead, a start-up that compares a core copy
       with a bias copy is undecided.
     - risks start-up rows
     - The bias starts itself from a weak leaker. The core start-up senses the
       voltage across R1, which is VT ln 8 only while Q2 carries its PTAT
       current, and lifts VA until it exceeds n VT ln 2. The bias start-up
       flag (SU) holds it on while the bias is dead.
     - startup bench at every corner, from the ramp and from NB = 0, VG = VDD
   * - R7
     - tt: about 11 pF on VG leaves a thin phase margin.
     - risks phase_margin
     - Nulling resistor in series with the Miller capacitor, placed so that its
       zero sits near the VG pole. The loop gain at 1 kHz is sized from the
       supply rejection row, not from 40 dB.
     - loop bench at every corner
   * - R8
     - A tolerance grid in the resistor check splits equal devices that sit
       on a bin edge.
     - blocks the rescheck
     - Integer nanometres, exact (L, W) ordering, per-pair tolerance.
     - tests/test_rescheck.py (bin-edge pair, both orders, a triple under a
       tolerance-inside-less)
   * - R9
     - slow_cold, code 32: a closed switch's gate is a trim pin at VDD, so its
       Ron moves with the supply.
     - budget note
     - Budgeted in the supply rejection and the envelope. The benches drive the
       trim pins from the supply through 1 kohm, so both rows include it.
     - psrr and envelope benches

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - slow_cold with the start-up releasing early: the core rests near 1 uA
       with both diodes off and Vref sits steady near 171 mV, or the bias
       stays dead at zero. Settling against the run's own final value passes.
     - hides a dead part
     - A start-up run counts as settled only when its final Vref lies within
       580 to 620 mV and its final bias current within a factor of two of the
       design value. Otherwise its settle time is the whole run.
     - startup bench at every corner, from the ramp and from NB = 0, VG = VDD
   * - S2
     - A unit resistor drawn 1 um wide instead of 2 um at the same R passes
       DRC, stock LVS and every simulated row.
     - lets a drawn fault land
     - A rescheck bench in the configuration of knit_res, with a binding row of
       zero mismatched or unpaired resistors, and the layout fault aimed at it.
     - rescheck bench in signoff/knit_res.toml; the narrow unit is a case of
       tests/test_rescheck.py
   * - S3
     - VREF is the unbuffered top of R3, with about 160 kohm of output
       resistance. A DC load of 10 nA moves it by 1.6 mV, more than the
       trimmed accuracy.
     - misuse by the integrator
     - The output resistance and the load limit (5 pF, no DC load, a buffer
       outside the macro) are stated with the pins.
     - psrr bench prints rout_kohm at every corner

Cases of the review of the first cut
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - tt, a mismatch seed outside the CI's set: a start-up operating point
       stops with "timestep too small" after singular matrices in the ladder.
     - voids runs
     - Gear integration and reltol=1e-4 for every simulation. Under gear alone
       3 of 100 seeds still failed; with reltol=1e-4 none did.
     - untrimmed bench on 300 seeds and envelope bench on 30 seeds outside the
       CI's set (make mismatch, doc/failures.rst)
   * - C2
     - The loop bench prints a phase margin after finding a loop gain that is
       not positive at 1 Hz.
     - hides a reversed loop
     - The bench quits with an error and prints no figure.
     - loop bench at every corner
   * - C3
     - The trim sweep's first point comes from source stepping, and a wrong
       state carries through all 64 codes.
     - hides a wrong state
     - The sweep starts from a start-up at code 0 and steps the code in time,
       10 us a code. Source stepping is no longer used by any bench.
     - trim bench at every corner
   * - C4
     - signoff rebuilds each extracted npn13G2 with nx alone, so self-heating
       returns on the 432 units and on the dummies, which carry no current.
     - stalls operating points
     - knit_npn is simulated from the project's own extraction, written by
       layout/npn_selft.py from signoff's with selft=0 on every unit.
     - tests/test_npn_selft.py; the runs' cells.spice holds 520
       npn13g2 lines, each with selft=0
   * - C5
     - A fault planted in a drawn leaf moves no simulated figure, or breaks
       lvs, once the leaf is simulated from its layout.
     - an uncatchable fault
     - The model's fault goes into a leaf that stays a schematic, in a quantity
       that the model takes as design data. The model bench derives its
       parameters from block simulations at each corner and takes M3 as drawn
       like M1.
     - fault mirror_m3_length in signoff/knitbandgap.toml (M3 at 15 um against
       14 um, caught by model_agreement at 41.9 mV); the fit arithmetic in
       tests/test_model.py
   * - C6
     - CI time: about 890 start-ups of 100 us each, with more to come from the
       mismatch envelope and the model.
     - CI limit
     - Start-ups of 40 us, the trim sweep in one transient, the mismatch
       envelope on 10 seeds.
     - the CI time printed by .ci/run
   * - C7
     - The planted narrow resistor fails signoff's lvs as well, so it does not
       show that rescheck is needed, and counting dummies would fail a correct
       layout.
     - a fault that proves nothing
     - The planted fault is two units of one string drawn 2 x 31 and 2 x 33 um,
       which the series merge hides. Rescheck drops shorted dummies.
     - fault res_unit_lengths in signoff/knit_res.toml; the narrow unit and the
       dummies are cases of tests/test_rescheck.py
   * - C8
     - The untrimmed sigma (3.52 mV on 50 seeds) is within the sampling error
       of its 4 mV limit, and the drawn core reorders every draw.
     - risks untrimmed_sigma
     - Measured on 300 seeds outside the CI's set: 3.11 mV pooled on the
       schematic, no 100-seed run above 3.38 mV, and 2.93 mV on 100 seeds on
       the extracted core. No device was resized.
     - make mismatch (doc/failures.rst)

Cases of the review of the first release
----------------------------------------

The first release was read as a whole (netlists, layouts, a run's simulated
netlists, benches and documents) together with runs outside the project: other
mismatch seeds, a model grid that the model bench never runs, and a narrow
resistor unit of the same resistance.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - One R1 unit of knit_res drawn 1.9 x 30.4 um: rescheck prints
       mismatched = 1 and make rescheck still exits 0.
     - a silent pass
     - The command exits 1 on any mismatched or unpaired unit. The sign-off
       benches pass --counts, which prints the counts for the rows to judge.
     - tests/test_rescheck.py (the 1.9 x 30.4 um unit, an unpaired unit, a
       mismatched extraction)
   * - D2
     - Rescheck reads knit_res alone, while the ladder, Rz and RB are rppd too.
     - a check that misses units
     - Every drawn leaf with rppd units (knit_res, knit_trim, knit_amp,
       knit_bias) has a rescheck bench in its own configuration, and make
       rescheck reads all of them.
     - rows res_*, trim_res_*, amp_res_* and bias_res_*
   * - D3
     - bench.py imports model and trim, and model imports bench's simulation
       helpers.
     - maintenance
     - The ngspice helpers live in knitbandgap/ngspice.py, which bench, model
       and plots import.
     - the import lines; every command bench of the sign-off run
   * - D4
     - --vref 603.1 (millivolts) is refused as a part 577883.70 mV above
       600 mV.
     - a misleading message
     - A reading outside the range that a trimmable part gives at that code and
       temperature is refused as such, naming the range in volts.
     - tests/test_trim.py (603.1, 0.3 and 0.9 V; the range's ends)
   * - D5
     - On a fresh clone, make sim and make rescheck stop for want of the GDS.
     - a broken command
     - Each drawn leaf's GDS is a file target of its script; extract, sim,
       rescheck, plots, crossings and mismatch depend on what they read.
     - the Makefile; .ci/run on a clean clone

Cases of the review of the second release's plan
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - PD = 1 at ff, 85 C, 1.32 V: a PMOS pull-up on PB or VG puts the whole
       supply across an NMOS whose gate is at VSS (XMB2 alone leaks about
       275 nA).
     - blocks the power-down rows
     - A series NMOS gated by PDB below each pulled-up node: XMC over XMB2 and
       the bias kick, XMNS over the second stage's sink. The first cut of XMNS
       (4/0.5 um) leaked 58 nA at fast_hot, so it became 2/1 um (23 nA, about
       30 mV at 4 uA in normal operation; operating points of the pd bench's
       circuit on schematic leaves).
     - rows pd_supply_current_tt and pd_supply_current; make size adds up
       every power-down path at tt and fast_hot
   * - P2
     - The mirror's sigma budget left out the square root of two of a pair's
       difference.
     - a leaf row a perfect layout fails
     - The mirror's leaf row is held to the kit's own figure for two 28/14 um
       devices (0.145%) with the sampling error of 30 seeds (0.18%), its
       nominal ratios within 0.05%.
     - rows ratio_m2_sigma, ratio_m3_sigma and ratio_*_nominal in
       signoff/knit_mirror.toml
   * - P3
     - Once a leaf is drawn, a fault that patches only its schematic reaches
       no simulation.
     - an uncatchable fault
     - trim_switches_one_width and mirror_m3_length patch the leaf's layout
       script too, with a build step that redraws it. The power-down fault
       startup_kick_phase patches the parent's schematic and the macro's layout
       script alike, and its build draws and extracts the macro again.
     - the faults check of signoff/knitbandgap.toml, signoff/knitbandgap_macro.toml,
       signoff/knit_trim.toml and signoff/knit_mirror.toml
   * - P4
     - The start-up bench read @n.xdut.xbias.xmb1, which extraction renames.
     - every start-up row fails
     - The bench reads a copy of the bias unit that it places itself, with its
       gate on NB and its drain following NB.
     - the startup bench at every corner
   * - P5
     - LEF obstructions over a pin's own layer leave a router no access.
     - an unroutable macro
     - Each pin's port is the pin and its straight run to the edge, and that
       run is cut out of the obstructions on its metal, bloated by one routing
       pitch. A rail that nothing else joins on its metal is a port whole.
     - tests/test_lef.py (no obstruction overlaps a pin on its layer, the runs
       cut out and the rest covered); the lef check of
       signoff/knitbandgap_macro.toml

Cases of the review of the third release's plan
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A 4-bit slope ladder about code 8 reaches +44.2 and -39.6 ppm/C, and a
       part three sigma off a corner whose nominal slope lies 20 ppm/C from tt's
       is left about 20 ppm/C off.
     - blocks the two-temperature rows at the corners
     - Five bits, a step of about 0.28% of R2, code 16 untrimmed, and a span of
       at least +-60 ppm/C at every corner; three parts at each process corner in
       the two-temperature bench.
     - rows slope_span_up and slope_span_down at every corner,
       two_temperature_*_corner_parts
   * - S2
     - A slope code moves the core's current and so the room trim's step: at
       the slope codes' ends the step and span leave the room trim's limits.
     - locked trim rows fail off code 16
     - The locked trim rows are judged at slope code 16, where production reads.
       The trim bench runs again at slope codes 0 and 31, whose rows stand in
       signoff/pending where they miss. The trim tool takes the room step at its
       slope code from the model.
     - rows trim_*_slope_ends; tests/test_trim.py (a textbook part with a known
       slope error gets its slope code, one with an npn mismatch the level code)
   * - S3
     - Readings known to +-50 uV each and a chuck at +-0.5 C put the slope
       estimate 0.66 of a step off.
     - a wrong slope code
     - The difference of the two readings is held to +-25 uV and the chuck to
       +-0.25 C, and the tool adds that tester error to its predicted envelope.
     - tests/test_trim.py (the tester error of a level part, and its growth with
       the part's slope); the production procedure in the datasheet
   * - S4
     - With ports LAD FOOT TRIM0..TRIM5 the trim switches' bulk and the units'
       substrate are left on a local node that the top never joins to VSS.
     - the macro's LVS fails or its ties float
     - First, knit_trim kept VSS for bulk and substrate and gained FOOT for the
       ladder's bottom. The trim switches' gate current then crossed the foot
       ladder and spoiled the room trim's steps (doc/failures.rst), so the foot
       ladder moved between R3 and the trim ladder. knit_trim keeps its first
       ports, its ladder's bottom, bulk and substrate on VSS, and knit_slope has
       the port LAD for the foot ladder's lower end.
     - lvs of signoff/knit_trim.toml, signoff/knit_slope.toml and
       signoff/knitbandgap_macro.toml; the locked trim rows at every corner
   * - S5
     - ff, bcs, 1.32 V, 0 C: largest room trim step 0.8029 mV with a 3.15 um
       unit.
     - misses a trim row
     - Unit shortened 0.44% to 3.135 um: 0.7993 mV there; every slope-16 trim
       row holds at 14 crossings.
     - row trim_step_fast_cold
