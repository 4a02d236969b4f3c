Design failures
===============

Each failure met while designing the macro, with its cause and the fix. Figures
come from the schematic at the corner named.

Box temperature coefficient of the first core
---------------------------------------------

The first core had R2 = 74 units against R1 = 8, from the plan's R2/R1 of 9.3.
Vref rose 6.2 mV from 0 to 85 C at tt (121 ppm/C, limit 50). The PTAT part of the
mirror current had to carry also the amplifier's offset, which grows with
temperature, and the Q1 units at 34 nA see a VBE slope of -1.73 mV/K at constant
current. R2 was cut to 68 units and R3 to 37, which left a box of 0.6 mV at tt
and 1.2 mV at fast_hot (dc temperature sweeps of the whole circuit at code 32).

Operating point stalled at fast_hot
-----------------------------------

An operating point at fast_hot ran for over ten minutes in gmin stepping, and
ngspice reported that the HBT temperature limiting function received NaN. The kit
turns on self-heating in every npn13G2, and the thermal node of each of the 432
units is one more unknown with a 1e9 ohm return. A unit dissipates about 20 nW
(under 1 mK of heating), so self-heating was turned off in knit_npn (selft=0).
The same operating point then converged in 5 to 20 s at every corner.

Phase margin of 20 degrees
--------------------------

The first loop bench gave 19.6 deg at tt, 22.3 at slow_cold and 17.5 at fast_hot
(limit 55), with the loop crossing near 300 kHz. The tail ran at 1 uA, twice the
plan's gm1, and the second stage at 2 uA put its pole (gm2 into the 12 pF of
mirror gates on VG) near 730 kHz. The tail was halved to 0.5 uA, the second stage
doubled to 4 uA, and the nulling resistor raised to 31 kohm, so that its
left-half-plane zero sits near the VG pole. The loop bench then gave 73.7 deg at
tt, 75.6 at slow_cold and 71.3 at fast_hot, with 45 to 48 dB of loop gain at
1 kHz.

Operating point lost on a mismatch sample
-----------------------------------------

In a 10-sample untrimmed run at tt, sample 6 failed direct Newton, gmin stepping
and source stepping in turn, with singular matrices at internal nodes of the Q2
units and the R2b string, and then fell into ngspice's transient search for an
operating point. The same deck converged by source stepping alone in 5 to 7 s on
each of six seeds, so every simulation now starts its operating point by source
stepping (options noopiter and gminsteps=0 in the sign-off configuration). Source
stepping ramps the supply from zero, which is also the path on which the start-up
circuit is designed to work.

Start-up threshold moved onto the degenerate state
--------------------------------------------------

An attempt to cut the mirrors' share of the untrimmed sigma reshaped M1 to M3
from 40/10 um to 20/20 um at the same area. The start-up's copy (5/10 um) then
carried half of the core current instead of an eighth, so its compare point fell
to about 0.5 uA a branch. In a 12-sample untrimmed run at tt, three samples came
to rest with both diodes off (VA = VB = 0.135 V, Vref 74 to 77 mV), the start-up
inverter half on and the amplifier holding VG. The mirrors went back to 40/10 um,
and a 24-sample run then gave no sample in that state (sigma 3.54 mV). Any change
of the mirror or of the copy must keep the copy ratio near one eighth.

Relaxation cycle of the first start-up
--------------------------------------

The first start-up pulled VG low through an NMOS while the core copy lost
against the bias copy. In a 10 us supply ramp at tt the core never settled: Vref
cycled between 260 and 620 mV with a period near 1.6 us, and ngspice took 2 ns
steps throughout. While VG was held low the amplifier saw VB well above VA and
wound its Miller capacitor towards less current. At the release its second stage
drove VG to VDD, the core fell into the state with both diodes off, where the
amplifier sees no input, and the start-up fired again. The kick now holds DP,
the first stage's output, at VDD through a PMOS, so the second stage turns off
and its own sink pulls VG down. The Miller capacitor is then wound towards more
current, and the release overshoots upwards, never back into the dead state. A
quick transient then settled in 12 to 17 us at tt, slow_cold and fast_hot.

Start-up compare point too close at fast_hot
--------------------------------------------

The PTAT bias runs at about 0.5 uA at slow_cold and 0.98 uA at fast_hot. With the
compare sink at half a bias unit, it matched the core copy at fast_hot, node Y
sat 0.23 V below VDD and the kick PMOS leaked 53 nA into DP, which moved Vref to
623 mV. The sink was cut to a quarter unit, and two inverters now restore Y to
full rails before the kick, whose leakage at fast_hot fell to 0.17 nA (Vref
596.7 mV at code 32).

Operating points by source stepping were not reliable
-----------------------------------------------------

Even with KLU, source stepping failed on some operating points or landed on
wrong states. In one temperature sweep at tt the points bounced between 524 and
627 mV, in another the operating point at 1.32 V failed outright, and in the
command benches 19 of 33 tempco runs and every envelope run stopped on a failed
operating point. Source stepping ramps every source, the code source with its
bit decoders too, and follows the circuit through folds of its start-up loops.
Every operating point of a bench is now the end of a start-up: ngspice's
transient operating point (optran) with a 10 us supply ramp. The trim pins of
the fixed-code benches are driven from the code parameter, so no decoder edge is
crossed.

Start-up winding the amplifier past its input range
---------------------------------------------------

With the start-up holding DP at VDD, a start-up at tt, 0 C and 1.32 V never
settled. The second stage's sink pulled VG to ground, the core current rose far
above its final value and VB reached 1.1 V. The NMOS pair's tail then rose so far
that DP could not fall below 0.95 V, the second stage could not turn on, and the
core cycled with a period near 36 us between 0.9 and 1.26 V of Vref. The start-up
now feeds 3 to 5 uA into VA instead, which lifts VA into the pair's range above
VB, so the amplifier raises the core current at its own slew rate.

Start-up detector fooled by the bias start-up flag
--------------------------------------------------

The core start-up decides on the voltage across R1 (VB - VQ2), which is VT ln 8
in a running core and near zero with both diodes off. At tt, 0 C and 1.32 V the
core then settled with Vref at 759 mV and the kick half on. The bias start-up
flag SU, which also pulls the detector output low while the bias is dead, sat at
0.215 V with the bias running, because its leaker was too strong against its
sink at 1.32 V and 0 C. The leaker was made twice as long and the sink twice as
wide, and the detector's SU device was weakened. SU then sat at 5 to 8 mV, and
the start-ups at tt, 0 C and 1.32 V, slow_cold at 1.32 V and tt settled at 600,
603 and 600 mV.

Untrimmed sigma close to its limit
----------------------------------

With M1 to M3 at 40/10 um the untrimmed sigma was 3.65 mV in 50 samples at tt
(limit 4). The mirrors ran at a gm/ID of 11.6 (operating point at tt), so their
threshold mismatch moved the branch currents more than the plan's budget assumed.
Reshaped to 20/20 um at the same area, they run at a gm/ID of 6.3, and the same
50 samples gave 3.43 mV. The
earlier attempt at this change had failed only because the old start-up used a
copy of the mirror current (see above). The loop gain at 1 kHz fell to 38 to
41 dB and the phase margin rose to 79 to 82 deg at slow_cold and fast_hot.

Supply rejection lost at fast_hot and 1.08 V
--------------------------------------------

The start-up, loop and psrr benches were run once at two crossings outside the
three corners, fast_hot with the supply at 1.08 V and slow_cold at 1.32 V. With
the mirrors at 20/20 um the supply rejection at 1 kHz fell to 42.8 dB at
fast_hot and 1.08 V (limit 45), against 50.3 dB with the earlier 40/10 um. The
mirrors are now 28/14 um, which gave 48.9 dB there and an untrimmed sigma of
3.52 mV in 50 samples at tt. The crossing is kept as the configuration's own row
psrr_fast_hot_low_supply. The start-up settled (13.2 and 14.1 us) and the phase
margin stayed at 80 and 83 deg at both crossings.

Trapezoidal start-ups ended off their operating point
-----------------------------------------------------

The operating point that ended a start-up under trapezoidal integration was not
a DC solution. At tt, VDD sat at 1.200027 V, above its 1.2 V source, and the
TRIM5 pin at 1.200328 V, so current flowed out of a gate and back into the
supply. Trapezoidal integration rings on the currents of the supply and pin
capacitances, and the start-up's last step kept that ringing. Under the gear
method VDD sat at 1.199812 V (10 ohm times 18.8 uA below the source) and the pin
at 1.2 V. The supply rejection at tt moved from 57.6 to 56.9 dB and the noise
from 77.6 to 80.0 uVrms (schematic), and Vref at code 32 did not move. Every
simulation now runs with method=gear, and the length of the start-up (40, 100,
300 us or 1 ms) changed no figure by more than 0.1 uV, so it was cut to 40 us.

Start-ups lost on mismatch samples under gear
---------------------------------------------

With the gear method alone, 3 of 100 untrimmed samples at tt (seeds 70029, 70053
and 70055, outside the CI's set) stopped with "timestep too small" at a Q1 unit,
after the resistors' voltages ran past their model limits and the solution
diverged. With reltol=1e-4 all three started up (599.07, 600.32 and 598.89 mV),
as they did with a 20 ns step. The configuration now sets reltol=1e-4, and the
three 100-sample runs below had no failed sample.

Small-signal figures moved with the solver's tolerance
------------------------------------------------------

The supply rejection at tt on the schematic read 56.9, 58.9 and 57.7 dB with
reltol at 1e-3, 1e-4 and 1e-5, and the output noise 80.0, 65.2 and 76.8 uVrms,
while a plain operating point gave every node voltage equal to 0.1 uV at all three.
The supply reaches VA and VB only through the difference of the mirrors' gm times
(VG - VDD), which cancels to about 1e-4 of the supply, so the result rests on
the device conductances of the last Newton step, and those move within the
tolerance. From 1e-5 to 1e-6 the rejection settled to 0.03 dB (57.72 and 57.75 dB)
and the noise to 0.4 uVrms (76.8 and 76.4 uVrms). At 1e-7 the start-up stopped
with "timestep too small". The psrr, loop and noise benches now set reltol=1e-6
themselves, and the other benches keep the configuration's 1e-4.

Mismatch start-ups lost at 85 C with the npn dummies simulated
--------------------------------------------------------------

The first whole sign-off on the extracted core lost 6 mismatch runs of the tempco
and envelope benches with "timestep too small" (tt samples 4, 8, 25 and 29 of
tempco and 4 and 8 of envelope). The two logs that were read stopped at 85 C,
after singular matrices at the inner base node of npn units and in an R2 unit.
The extraction carried the 88 dummy units of the ring, every terminal on VSS,
which carry no current and are the hardest units for the solver at zero bias. A
start-up of one sample took 20 s with them and 7.5 s without. The project's own
extraction of knit_npn now drops every npn13G2 whose four terminals share one
net, as an LVS match drops them, and tempco sample 4 then ran at every
temperature. The next whole sign-off lost no run, and took 67 CPU-minutes
against 104.

Trim sweep lost its first point on the extracted core
-----------------------------------------------------

The trim bench swept the code with a dc sweep, whose first point comes from
source stepping. With the drawn core extracted, source stepping met a singular
matrix at an inner node of the extracted R1 string at tt, and ngspice's fallback
start-up (no supply ramp) failed with "timestep too small". A check of the
sweep's code 32 against a start-up had passed on the schematic (0.1 uV apart)
but could not help once the first point failed. The trim pins are now driven by
six pulse sources that count from 0 to 63, 10 us a code, in one transient that
begins with a start-up at code 0. Each code's Vref is read at the end of its
hold. At tt this gave the same span and steps, to 1 uV, as 64 separate start-ups,
in 46 s against 186 s.

Mismatch runs outside the CI's seeds
------------------------------------

The CI draws seeds 1 to 50 for the untrimmed sigma. Three runs of 100 other
seeds each, at tt on the schematic with the gear options, gave:

.. list-table::
   :header-rows: 1

   * - Seeds
     - Sigma (mV)
     - Mean (mV)
     - Failed samples
   * - 1 to 50 (the CI's set)
     - 3.52
     - 599.04
     - 0
   * - 70001 to 70100
     - 2.73
     - 598.79
     - 0
   * - 80001 to 80100
     - 3.38
     - 599.50
     - 0
   * - 90001 to 90100
     - 3.17
     - 599.13
     - 0
   * - 70001 to 90100, pooled (300)
     - 3.11
     - 599.14
     - 0

With the core drawn and extracted, the same runs were repeated by ``make
mismatch`` on commit 2e90094. The CI's 50 seeds gave 3.41 mV (sign-off run), and
seeds 70001 to 70100 gave 2.93 mV (mean 598.67 mV, range 592.84 to 606.08 mV),
with no failed sample. The extracted netlists draw in another device order, so
these seeds are new draws of the same parts. The envelope bench on seeds 70001
to 70030, each trimmed at 27 C and 1.2 V, gave a worst envelope of 1.80 mV (limit
4), 0.39 mV at best, with trimmed codes from 24 to 40 and no failed sample.

The trimmed bench on seeds 70001 to 70100 (``make mismatch`` on commit 1010196,
extracted core) trimmed every seed to 599.62 to 600.38 mV (mean 600.01 mV,
sigma 0.23 mV) from an untrimmed 592.84 to 606.08 mV. The trim tool, given each
seed's reading at code 32, chose the search's code on all 100 seeds, and the
simulated Vref at its code lay at most 0.38 mV from 600 mV. No sample failed.

The pooled 300 seeds put the design's sigma near 3.1 mV, under the 3.4 mV that
leaves the 50-seed row room for its own sampling error. No device was resized.
A larger load mirror would lower its pole (7.7 pF of gates at about 7 uS already
sits near the loop's crossing), and larger mirrors M1 to M3 would add to the
12 pF on VG, so both would cost phase margin for a few tenths of a millivolt.

Output noise above its stretch row
----------------------------------

The output noise from 10 Hz to 10 kHz is 75.7 uVrms at tt against the stretch
limit of 50, and most of it is white, with 0.62 uV/rtHz left at 10 kHz. The
per-source spectra of .noise at tt (extracted core) give 57% of the power to the
amplifier (39% to the load mirror and 18% to the input pair, mostly thermal
noise of a 0.5 uA first stage that reaches VREF with a gain of about 6), 37% to
M1 to M3 (24% to M2, whose noise current reaches VREF with a gain of about 1.6)
and 6% to the core resistors and diodes. ngspice 45 writes wrong per-device
totals for the kit's OSDI devices, so the split sums each device's sources, whose
squares add up to the total within 0.04%.

A tail of two bias units, a 48/16 um load, a 48/2 um second-stage PMOS and
16 pF of Miller capacitance gave 65.2 uVrms at tt, with 46.5 dB of supply
rejection at fast_hot and 1.08 V (48.9 before), a phase margin of 78.9 to
80.5 deg and 19.4 uA of supply current, for 5,825 um2 more device area, most of
it the second 8 pF of MIM (scratch runs of 104093d, extracted core, noise at tt
only). Mirrors of 40/20 um and a second stage at 8 uA on top of that reached
54.2 uVrms but drew 25.9 uA, above the supply current limit. A tail drawn as one
16 um finger carried 1.6 times the bias unit instead of twice, because its
threshold sits 20 mV below that of the 8 um unit, which moved Vref by -2.4 mV
and cut the supply rejection to 42.5 dB, so a tail must be drawn as whole bias
units of 8 um fingers. The design keeps its first amplifier, because the row is
a stretch and the best attempt gives up supply rejection margin and area. The
row stays missed. Meeting it needs the first stage's noise cut by about three
and the mirrors' flicker noise by half at once, and the supply current and
phase margin rows leave no room for both in this core (an estimate on paper,
about 51 uVrms at best, not simulated).

Model fits that missed their blocks
-----------------------------------

The model bench holds each fit to its own block simulation before it compares
the model with the whole macro. Two forms missed. The core mirror's gds/ID,
taken as a power of its source-drain voltage as in a long-channel device,
missed M1's own sweep by 21% over 0.35 to 0.95 V at tt, because the slope of
ln(gds/ID) against ln(VSD) runs from 1.43 near saturation to 1.21 at the top,
and its temperature coefficient changes sign across the sweep. The sweep now
starts at 0.4 V, where the core's mid-point voltage never goes, and the fit adds
a square of ln(VSD) and a temperature term that moves with it, which leaves
3.7%. The trim switches' shares, taken with one supply slope for all six bits,
missed by 3.9%, because the upper switches sit on more open segments and see
less gate drive. An error of 4% on a share moves Vref by about 0.03 mV, so that
tolerance was set to 5% and the form kept. With both, the model met the whole
macro within 0.122 mV at tt (84 points, model bench of 1d7ea54, extracted core).

Start-up of a slow_cold mismatch sample
---------------------------------------

Seed 38 of a 50-seed untrimmed run at slow_cold (outside the CI's set, which
draws mismatch at tt) stopped its start-up with "Transient op failed, timestep
too small" after the supply branch current had grown to 1e107 A. The same deck
settled at 607.6 mV with the transient operating point's first step cut from
100 to 50 ns, and again with reltol 1e-3, so the failure is the solver's and
not the circuit's. No locked row draws mismatch at slow_cold, and the benches
keep their 100 ns step. The case stays recorded here.

A current load under the transient operating point
--------------------------------------------------

The model bench first loaded VREF with a 10 nA current source to compare the
output resistance of the model and the transistors, and read 5.2 kohm from the
transistors against 161 kohm from the psrr bench's .ac. A 100 nA source, in a
deck whose operating point came from ngspice's transient operating point
(optran), moved Vref by 0.52 mV. The same deck with a plain operating point
moved it by 16.13 mV, and a 60 Mohm resistor under optran by 1.61 mV, both
161.3 kohm. Under optran the current source took effect at about 3% of its
value. The load is now a resistor, altered from 1e15 ohm to 60 Mohm, and no
bench that starts from optran holds a DC current source (the psrr and loop
benches' sources carry AC only, and the npn and pair benches of the drawn leaves
use a plain operating point).

Amplifier gain below the plan's budget
--------------------------------------

The plan asks the amplifier for at least 70 dB of gain at tt. make size
estimates 69.97 dB from the device tables, and the amplifier with its bias and
the extracted pair alone, in the model bench's servo fixture, gives 68.4 dB in
ngspice at tt. A second-stage NMOS of 4 um instead of 2 um raised it by 0.5 dB
only and moved the systematic offset from 0.14 to 0.70 mV, so the first stage
(pair at 15 um, load at 8 um) sets the gain. The design was not changed,
because every row that the gain serves is met (supply rejection 55.7 dB at
worst, envelope 1.19 mV, phase margin 75.8 deg, sign-off run of 4a4ee51,
extracted core). The budget stays open in signoff/pending as size_gain, and make
size fails on any other missed demand.

Power-down series device on the second stage's sink
---------------------------------------------------

In power-down VG is pulled to VDD, so the second stage's sink XMN2 (64/2 um, gate
on a grounded NB) would have the whole supply across it. The first series device
that cuts it, 1/2 um, sat at 100 mV in normal operation and took 0.4 uA off the
supply current at tt (18.39 against 18.79 uA), because XMN2 lost that much VDS.
At 4/0.5 um it cost 0.1 uA, but the pd bench read 164 nA at fast_hot against 200,
58 nA of it through this stack. At 2/1 um the stack leaks 23 nA at fast_hot and
the supply current at tt is 18.64 uA; the series device of the bias (XMC) went
from 2/1 to 1/1 um for the same reason (pd bench, schematic leaves).

Trim sweep with PD left open
---------------------------

benches/trim.sp drives its own trim pins and does not read pins.sp, so once PD was
added to the fixture the pin hung on its 1 kohm with nothing behind it. ngspice
put the part in power-down, and the sweep read Vref between 0 and 0.3 mV at every
code and corner (trim bench at the three corners, mirror, amplifier and ladder extracted,
the bias and start-up schematic). The bench now holds PD at VSS through the fixture's resistor, as
every other bench does. A PD pin left open in an application does the same, which
the datasheet states.

Bias copy leaking during the hold
---------------------------------

The start-up bench reads the bias current on a copy of the bias unit, because
extraction renames the leaf's own devices. The first copy had its drain on the
supply. While NB is held at VSS, it leaked more than a tenth of the design current
at fast_hot, so the held run counted as a hold that did not hold and its settle
time read 80 us. The copy's drain now follows NB through a controlled source, as
XMB1's own drain does, and the held run settles in 5.1 us at fast_hot (startup
bench, knit_bias still a schematic).

Bias current against the PTAT law at the corners
------------------------------------------------

The first every-corner row on knit_bias took the bias as n vT ln 8 / RB with a
constant n, carried from the typical band over 0 to 85 C and the rppd corners: 0.374
to 0.721 uA. The drawn bias and its schematic both gave 0.7314 uA at fast_hot
(the bias bench of knit_bias's own configuration). The
unit's effective n, V(RS) over vT ln 8, is 1.28 at slow_cold, 1.37 at tt and 1.46
at fast_hot, because MB1 at 8/2 um moves out of weak inversion as it warms, and
XMPB sees 1.22 V against 0.33 V on the diode XMPA at 1.32 V, which adds about 1%.
The macro's rows are met at these currents, so the bias was left as it is. Its
corners are now held to the schematic's own figure within 5% (bias_slow_cold and
bias_fast_hot in the leaf's configuration), which a missing RB unit (12.5%) or a
1:7 pair (6.4%) fails.

Transient operating point lost on one seed of the drawn macro
-------------------------------------------------------------

With every leaf drawn, tt mismatch seed 6 stopped in the trim search's first run
(code 32) with "Transient op failed, timestep too small" and trouble reported in
one npn13G2 unit, so trimmed_vref, the trim tool rows and envelope_mismatch had no
figure for that seed. The untrimmed deck with the same start-up converged on the
same seed to 595.573 mV, so the circuit has its operating point and the step of
the start-up's transient was the cause: at 50 ns the seed converged to the same
595.573 mV. With every start-up at 50 ns, though, the model bench stopped at one
slow_cold point (code 63, 1.2 V, 27 C) that converges at 100, 70, 30 and 20 ns.
No single step carries every point, so the command benches keep 100 ns and run a
deck whose start-up stopped this way again at 50 ns and then 20 ns, with a note
on stderr. Any other failure still fails the bench, and every figure still
comes from a start-up that finished. Figures of a converged point move by under
0.1 uV between these steps (seed 1 of the trimmed bench, code 32).

Assembling the macro
--------------------

The first drawing of the macro failed DRC at the corners of its substrate ring.
The four sides were drawn as overlapping boxes, each with its own contact array,
so the arrays overlapped at the corners and read as contact bars (CntB.a1, CntB.b,
CntB.b2). The contacts now run along each side between the corners, and the
Activ, pSD and Metal1 of the sides still overlap there.

The same drawing shorted TRIM0 to TRIM5 together, which LVS reported as shorted
ports. The taps on the ladder's trim bars were given with the leaf's x and y
swapped, so every tap landed off its bar and the six Metal3 runs to the pin
columns crossed at one place. The taps are now given in the leaf's own
coordinates, on each bar's upper end.

The first LEF abstract cut each pin's run to the edge out of the obstructions but
listed only the pin box in the port, so 2,957 um2 of metal (the VREF, PD and trim
wires and both rails) lay under neither PIN nor OBS. Each port is now the pin with
its run. The runs of PD and the trim bits then stopped one pad short of their via
stacks, because a pad 0.38 um wide stands out of a 0.36 um wire and reads as
metal joining from the side, which left 1.0 um2 uncovered. The pin wires are now
as wide as the pads, and the abstract leaves no metal uncovered.

With layout/knitbandgap.py on Python's path ahead of the project's root, the layout
tests imported the macro's drawing script in place of the knitbandgap package, and
the rescheck tests failed to import. The tests now add the layout folder after the
root.

The foot ladder below the trim ladder spoiled the room trim's steps
--------------------------------------------------------------------

The plan put the slope trim's foot ladder at the very foot of the R3 string, below
the trim ladder, whose lower end became a port FOOT. On the first full sign-off
run of the slope trim (CI run of 607bb8d) the locked largest trim step failed at
tt (0.809 mV) and at fast_hot (0.978 mV against 0.8). At fast_hot the step grew
with the bit: 0.670 mV for the LSB, then 0.840, 0.925, 0.967 and 0.977 mV. With
the trim ladder's lower end tied back to VSS the same schematic bench gave 0.786
to 0.794 mV, so the foot ladder was the cause. An operating point at codes 0 to 3
showed why: the supply current moved by 33 nA when TRIM0 went high, and V(FOOT)
with it. That is the gate current of the 96 um LSB switch at 1.32 V and 85 C, which
leaves through its source and drain. With the ladder's lower end on VSS it
reaches ground through at most one unit. With the foot ladder below, it crosses
the foot ladder's 3.8 kohm and lifts Vref by about 0.12 mV each time the bit
closes, and the higher bits' smaller switches shift the steps the other way.

The foot ladder now sits between R3 and the trim ladder: R3 ends on FOOT, the foot
ladder runs from FOOT to LAD, and the trim ladder from LAD to VSS as in the
first release, so knit_trim keeps its ports and its lower end on VSS. knit_slope
gained the port LAD for the foot ladder's lower end. The foot ladder's own
switches now stand up to about 70 mV above VSS, and their gate current crosses
the trim ladder, which holds about 8 kohm at code 32. With the foot switches
sized like the trim ladder's (86.4 um for the LSB), that current made the slope
steps uneven at fast_hot: 2.59 to 6.85 ppm/C against 3 to 6 (slope bench on the
extracted leaves), while tt and slow_cold gave 3.85 to 4.63 and 3.75 to 4.33. The
foot switches are now half as wide (43.2 um for the LSB), so a closed one keeps
about 5.7% of its segment and leaks half as much: 3.27 to 5.51 ppm/C at fast_hot
and 3.89 to 4.42 at tt, with Vref at 27 C within 0.93 mV over the 32 codes.
These were the three arrangements tried for the foot ladder: below the trim
ladder, above it with full switches, and above it with half switches.

The slope trim's foot ladder lifted Vref
----------------------------------------

With knit_slope wired in, Vref at trim code 32 rose from 598.87 to 613.05 mV at tt
(supply bench on the schematic). The foot ladder holds 15 units of 247.6 ohm and a
closed switch over its 16-unit segment at slope code 16, about 3.83 kohm, and it
sits in series with R3. R3's fixed part now has 36 units, the centre site of the
resistor array becoming a dummy so every centroid stays on the axis, and Vref at
code 32 is 597.80 mV (same bench). R2a and R2b lost three units each for their
ladders' 12.36 kohm at code 16, which changed Vref by under 0.1 mV.

Wiring the slope trim into the macro
------------------------------------

The first macro with knit_slope, whose foot ladder then hung below the trim
ladder, failed LVS with VG shorted to FOOT and the ladder's lower nodes. The via
stack on the trim ladder's FOOT plate, and its Metal4 branch, stood at the same x
as the amplifier's output branch. The trim ladder's top is now reached 3.3 um
further along its LAD plate, clear of both the output branch and the ladder's VSS
branch.

The slope leaf's substrate ring was first joined to VSS only through the
substrate, which LVS refuses. Its drop to the VSS rail then stood 0.1 um from the
bias's, so two Via4 cuts overlapped into one 0.29 um cut (V4.a). The ring is now
tapped under the bias's drop, which both share.

Drawing the slope leaf's picture hung: the label spreading in layout/picture.py
treated two labels exactly one line apart as clashing, through rounding, and moved
them forever. The clash test now allows for that rounding.

A mode-change run stopped on the extracted macro
------------------------------------------------

With the slope ladders wired in, the first pd_cases run (PD held through the
supply ramp) on the extracted macro stopped at slow_cold with "Timestep too
small" 4.58 us into the ramp, in one npn13G2 unit of Q2 (CI run of 607bb8d). The
same run on the leaves joined by the schematic's wiring went through. A step of
at most 0.5 us, against 1 us before, carries it through at slow_cold (ramp release
9.58 us, pulse 5.98 us, late release 9.64 us, Vref 600.61 mV at the end), and
every pd_cases run now takes that step.

An ss part read at 85 C did not start
-------------------------------------

In the two-temperature bench the first mismatch sample at slow_cold (ss, read at
1.2 V) started at 27 C but its start-up at 85 C stopped with "Transient op failed,
timestep too small" at 100, 50 and 20 ns, with a singular matrix reported at an
R2 unit's inner node (CI run of 607bb8d). The same deck at 84.9 C, or with the
supply on from the start of the transient operating point (no ramp), went through:
Vref 600.29 mV at 27 C and 599.37 mV at 85 C. Another ss part stopped the same
way in its envelope run at 1.32 V and 85 C, and each finer step took minutes. The
command benches now try a start-up without the ramp first, then the two finer
steps, with a note on stderr, and still fail if every one stops.

Room trim step above 0.8 mV with fast devices at 1.32 V and 0 C
---------------------------------------------------------------

With ff devices, passives and bipolars bcs, 1.32 V and 0 C the largest room trim
step is 0.8029 mV (code 62 to 63) against 0.8 mV, and the mean step is 0.7965 mV
(trim bench, row trim_step_fast_cold, every leaf extracted, commit 9eedcac). The
sign-off corners never paired fast devices or bcs passives with the cold end and
the high supply. The same bench gives 0.8016 mV with ff devices and wcs passives
and 0.8002 mV with ss devices and bcs passives at 1.32 V and 0 C.

The step is the core's branch current through one unit, less the share that a
closed switch keeps. Three effects raise it at this crossing, each taken from
simulations at the crossing and at ff, 1.08 V and 85 C, where the span below code
32 is smallest (24.15 mV):

- A closed switch keeps 2.7% of its segment at 0 C and 1.32 V and 3.9% at 85 C
  and 1.08 V, which moves the step by 1.2%.
- The unit's contacts are 8% of its resistance, against under 1% for an R3 unit,
  and they barely follow the sheet's corner. At bcs the unit is 0.8% larger
  against R3 than at typical.
- The gate current of the closed upper switches (0.23 nA/um at ff, 0 C and
  1.32 V, 0.37 nA/um at 85 C) flows through the LSB unit, so the TRIM0 steps grow
  by 6 uV from code 0 to code 62. The TRIM0 steps average 0.7999 mV and the
  carries 0.7931 mV.

At slope code 16 these effects leave room. The step limit against the span limit
(24 mV over 31 steps) allows the largest step to exceed the smallest crossing's
mean below code 32 by 3.3%, and the crossings take 3.1%. The span below code 32
at slope code 0 is already 2.4% lower and stands in signoff/pending, and any
change that lowers the mean step lowers it too. Every change below was simulated
on a scratch copy, with every leaf extracted except the ladder, which ran from
its schematic (0.8029 mV unchanged):

1. The LSB switch narrowed from 96 to 88 um brings the TRIM0 steps down to
   0.7979 mV and raises the carries to 0.7951 mV. The largest step is 0.8010 mV,
   with the carry from 61 to 62 at 0.8006 mV. With ss devices and bcs passives the
   step rose from 0.8002 to 0.8018 mV, and the listed step at slope code 31 at
   slow_cold from 0.8122 to 0.8143 mV. At 84 and 80 um the carries set 0.8017
   and 0.8029 mV.
2. The unit shortened from 3.15 to 3.135 um (0.44% less) gives 0.7994 mV at the
   crossing and meets every trim row at 14 crossings of slope code 16 (largest
   step 0.7994 mV, smallest span 24.04 mV at ff, 1.08 V and 85 C). The span below
   code 32 at slope code 0 falls from 23.924, 23.783 and 23.919 to 23.816, 23.676
   and 23.812 mV at tt, slow_cold and fast_hot, and the step at slope code 31
   falls. The change was first left out on reading the allowance, a tenth of a
   listed miss's figure, as a tenth of its distance from the limit; 0.108 mV is
   0.45% of that figure. With the 88 um LSB switch a unit of 3.145 um gives
   0.7998 mV, but 0.8005 mV with ss devices and bcs passives and 23.886 mV at
   slope code 0 at tt.
3. A unit of 6 x 4.865 um (221.6 ohm at tt and 27 C, contacts 5.5% of it) with
   the 88 um LSB switch gives 0.7995 mV at the crossing, but 0.8005 mV with ff
   devices and wcs passives at 85 C and 1.32 V, and the listed step at slope code
   31 rises from 0.8132 and 0.8122 to 0.8159 and 0.8174 mV at tt and slow_cold.
4. Every switch 1.5 times as wide (126 um for the LSB), which narrows the spread
   of the kept share and raises the gate current by half, with the unit shortened to
   3.12 um to hold the mean step, gives 0.8025 mV at the crossing and 0.8012 mV
   with ss devices and bcs passives.

A search followed over the six switch widths and the unit's width and length. It
ran on the ladder alone, fed at each corner by the core's current from the whole
circuit and fitted to its steps within 1.7 uV, over 13 crossings at slope code 16
and the slope codes' ends, and it minimized the worst relative miss. Its best
(switches of 90.55, 48.75, 24.35, 12.15, 5.75 and 2.95 um, unit 4.44 x 3.525 um)
gave 0.8007 mV at the crossing and 0.8003 mV with ss devices and bcs passives
when simulated whole, and the span below code 32 at slope code 0 fell from 23.924
and 23.919 to 23.901 and 23.891 mV at tt and fast_hot.

Fix: the unit of attempt 2, 4 x 3.135 um, carried through the ladder's netlist,
the layout of knit_trim and the macro and the model's parameters (ru 221.64 to
220.66 ohm at tt). With every leaf extracted (trim bench on the circuit of
commit cd98f0d) the largest step at this crossing is 0.7993 mV and the mean
0.7930 mV, and every trim row at slope code 16 holds at the 14 crossings: the
largest step 0.7993 mV, the smallest span 24.04 mV at ff, bcs, 1.08 V and 85 C
(Crossings of the ranges, "Trim ladder"). The listed span below code 32 at slope
code 0 is 23.816, 23.676 and 23.811 mV at tt, slow_cold and fast_hot, and the
listed step at slope code 31 0.8094, 0.8086 and 0.8121 mV.
