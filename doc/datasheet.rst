knitbandgap datasheet
=====================

knitbandgap is a trimmed 600 mV bandgap reference, a hard macro on IHP SG13G2.
It feeds the ADC reference and the electrode bias of a wearable biopotential
chip from a single 1.08 to 1.32 V supply over 0 to 85 C and draws about 19 uA.
The core is a Banba current-mode bandgap with npn13G2 diodes in a 1:8 ratio and
rppd resistors, held by an NMOS-input two-stage Miller amplifier. A 6-bit rppd
ladder at the foot of R3, switched by sg13_lv NMOS devices whose gates are the
pins TRIM0 to TRIM5, scales Vref in steps of about 0.79 mV without touching the
balance of R2 against R1. One trim at 27 C brings every part within 1.5 mV of
600 mV. The PD pin powers the macro down to a few nanoamperes, and it wakes
within 11 us of PD's release. The hard macro measures 384 x 426.8 um, with its
signal pins on the lower edge and its supply rails reaching the left and right
edges.

Every figure is simulated on extracted layout. Two sign-off runs give them. The
run of the macro's own configuration (``signoff run signoff/knitbandgap_macro.toml``,
sign-off run of commit cd98f0d) simulates the drawn macro whole, from the flat extraction of its
GDS with every wire between the leaves, and gives the stability, supply
rejection, start-up, power-down and nominal trimmed figures. The run of
``signoff run signoff/knitbandgap.toml`` (sign-off run of commit cd98f0d) simulates each
of the nine leaves from its own extraction, joined by the schematic's wiring, and
gives the trim, slope, temperature, envelope, mismatch, noise and model figures. In both the
npn array carries selft=0 on every unit, set by the project's own rewrite of
signoff's extraction. Signoff extracts capacitance only, so the wiring between
the leaves cannot move a DC figure, and the rows that both runs hold agree within
2.6 deg of phase margin, 0.9 dB of supply rejection and 1.5 us of settling.
Unless a row names a slope code, the slope pins are at code 16. The
corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, resistors, capacitors
and bipolars wcs) and fast_hot (ff, 1.32 V, 85 C, all bcs).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Pin
     - Type
     - Description
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - ground
     - also the substrate of the npn array and the resistors
   * - VREF
     - analog output
     - 600 mV after trim, the unbuffered top of R3
   * - TRIM0 to TRIM5
     - digital input
     - trim code, TRIM5 the MSB. A pin at VDD is a 1, a pin at VSS a 0. Each pin
       is the gate of one ladder switch and draws no DC current. Code 32
       (100000) is the untrimmed setting. Vref falls as the code rises.
   * - SLOPE0 to SLOPE4
     - digital input
     - slope code, SLOPE4 the MSB. A pin at VDD is a 1, a pin at VSS a 0. Each
       pin is the gate of three ladder switches and draws no DC current. Code 16
       (10000) is the untrimmed setting. Each code up lowers the slope of Vref
       by about 4.3 ppm/C and leaves Vref at 27 C within 0.5 mV.
   * - PD
     - digital input
     - power-down. At VDD the macro is off and VREF is pulled to VSS through
       R3 and the ladder; at VSS it runs. PD drives the gates of two small
       devices and draws no DC current. It must be tied to VSS when unused,
       because an open PD leaves the macro off or in an undefined state.

Outline and pin placement
-------------------------

.. image:: layout_knitbandgap.png

The macro is 384 x 426.8 um (163,891 um2) with its origin at the lower left
corner, and it is delivered as GDS with a LEF abstract (CLASS BLOCK) and a
SystemVerilog module for SoC netlists. Every signal pin is on the lower edge, on
Metal4, 0.38 um wide, as the end of a straight Metal4 run from the circuit. VDD and
VSS are 3 um Metal5 rails that cross the macro and end on its left and right
edges, so either end can be strapped. Each pin's run is cut out of the LEF
obstructions on its metal with one routing pitch around it. The obstructions
cover Metal1 to Metal5 and TopMetal1 elsewhere.

.. list-table::
   :header-rows: 1
   :widths: 18 16 14 52

   * - Pin
     - Edge
     - Layer
     - Position (um)
   * - VDD
     - left and right
     - Metal5
     - y = 174.0 to 177.0
   * - VSS
     - left and right
     - Metal5
     - y = 3.5 to 6.5
   * - PD
     - lower
     - Metal4
     - x = 19.91 to 20.29
   * - SLOPE0
     - lower
     - Metal4
     - x = 37.15 to 37.53
   * - SLOPE1 to SLOPE4
     - lower
     - Metal4
     - each 14.00 um to the right of the one before, SLOPE4 at x = 93.15 to 93.53
   * - VREF
     - lower
     - Metal4
     - x = 243.81 to 244.19
   * - TRIM0
     - lower
     - Metal4
     - x = 358.81 to 359.19
   * - TRIM1 to TRIM5
     - lower
     - Metal4
     - each 4.00 um to the right of the one before, TRIM5 at x = 378.81 to 379.19

A substrate ring tied to VSS runs inside the outline. Signoff's extraction gives
5,488 fF of wiring capacitance for the whole macro (sign-off run of commit cd98f0d).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - 0
     - 27
     - 85
     - C
   * - Capacitance on VREF
     -
     -
     - 5
     - pF
   * - DC load current on VREF
     -
     - 0
     - 0
     - nA
   * - Trim pin and PD levels
     - VSS
     -
     - VDD
     -

VREF has no buffer. Its output resistance is that of R3 and the ladder, and the
section on integration gives what it may drive.

Electrical characteristics
--------------------------

Nominal figures are the extracted core with no mismatch sample. The mismatch
rows draw one sample a seed at tt (seeds 1 to 50 or 1 to 30), with the kit's
mismatch models.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 9 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Conditions
   * - Vref after trim, nominal
     -
     - 599.62
     -
     - mV
     - tt, 27 C, 1.2 V, trimmed code 30
   * - Vref after trim, 30 seeds
     - 599.61
     - 599.98
     - 600.33
     - mV
     - tt, 27 C, 1.2 V, each seed at its own code
   * - Envelope, largest abs(Vref - 600 mV), nominal
     - 0.41
     -
     - 1.65
     - mV
     - 1.08 to 1.32 V, 0 to 85 C, code trimmed at 27 C; least and worst corner
   * - Envelope, 10 seeds
     - 0.50
     -
     - 1.82
     - mV
     - tt corner, each seed at its own code
   * - Box temperature coefficient, nominal
     - 2.2
     - 13.7
     - 21.9
     - ppm/C
     - 0 to 85 C at the trimmed code; slow_cold, tt, fast_hot
   * - Box temperature coefficient, 30 seeds
     - 2.9
     -
     - 56.2
     - ppm/C
     - tt corner, each seed at its own code
   * - Untrimmed Vref sigma, 50 seeds
     -
     - 3.32
     -
     - mV
     - tt, code 32
   * - Trim span below code 32
     - 24.30
     - 24.41
     -
     - mV
     - every corner
   * - Trim span above code 32
     - 24.91
     - 25.07
     -
     - mV
     - every corner
   * - Trim step
     - 0.663
     -
     - 0.791
     - mV
     - every code, at tt, slow_cold and fast_hot; monotonic
   * - Trim step, ff and bcs at 1.32 V and 0 C
     - 0.742
     -
     - 0.799
     - mV
     - every code, the largest step of the crossings of the ranges
   * - Supply rejection at 1 kHz
     - 55.8
     - 60.7
     -
     - dB
     - code 32, every corner
   * - Supply rejection at 1 kHz, fast_hot at 1.08 V
     - 50.6
     -
     -
     - dB
     - the worst crossing of the ranges
   * - Supply rejection, lowest from 10 Hz to 1 MHz
     -
     - 20.3
     -
     - dB
     - tt, code 32, at 400 kHz; make plots run of 6ba4601
   * - Supply current
     -
     - 18.64
     -
     - uA
     - tt, code 32, settled
   * - Start-up time
     -
     - 12.6
     - 16.7
     - us
     - to within 1% of the final Vref, from the start of a 10 us supply ramp
   * - Output noise, 10 Hz to 10 kHz
     - 75.1
     - 78.4
     - 81.6
     - uVrms
     - code 32, every corner
   * - Output noise density
     -
     - 0.85
     -
     - uV/rtHz
     - tt, 1 kHz (5.73 at 10 Hz); make plots run of 6ba4601
   * - VREF output resistance
     - 147
     - 161
     - 176
     - kohm
     - 10 Hz, every corner
   * - Phase margin of the core's loop
     - 75.4
     - 78.5
     -
     - deg
     - 5 pF on VREF, every corner

Output noise misses the specification's stretch row of 50 uVrms. Its cause and
the attempt to cut it are described in the design failures document, under
output noise above its stretch row.

The largest trim step of every crossing of the ranges comes with fast devices
and bcs passives at 1.32 V and 0 C: 0.7993 mV from code 62 to 63 (trim bench,
every leaf extracted, sign-off run of commit cd98f0d). Every trim row holds at
the 14 crossings, the smallest span being 24.04 mV at ff, bcs, 1.08 V and 85 C
(Crossings of the ranges, run on the circuit of commit cd98f0d).

Vref offset before and after trim
---------------------------------

The 30-seed trimmed run of the sign-off reads each seed at code 32, searches for
its trimmed code on the transistors, and also passes the code-32 reading through
the trim tool and simulates the tool's code.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Vref - 600 mV (mV)
     - Mean
     - Sigma
     - Worst seed
   * - before trim, code 32, 50 seeds
     - -1.84
     - 3.32
     - -9.77 (seed 42)
   * - before trim, code 32, 30 seeds
     - -1.13
     - 3.20
     - +7.06 (seed 7)
   * - after trim, 30 seeds
     - -0.02
     - 0.20
     - -0.39 (seed 27)

The trim tool chose the same code as the transistor search on all 30 seeds. The
simulated Vref at the tool's code lay at most 0.39 mV from 600 mV (sign-off run
of commit cd98f0d). On 100 further
seeds (70001 to 70100, ``make mismatch`` on commit 1010196, with only the core
drawn) it again chose the search's code on every seed, with at most 0.38 mV left,
and the trimmed Vref spanned 599.62 to 600.38 mV. That run was not repeated with
every leaf drawn.

.. image:: plot_trimmed.png

Power-down
----------

PD at VDD cuts every path from VDD to VSS: the bias mirror and the core mirror
are turned off by pulling their gates to VDD, NB and SU are pulled to VSS, a
series device cuts each stack that would otherwise see the whole supply, and
VREF falls to VSS through R3 and the ladder. Trim pins may stay at their code in
power-down, because the ladder carries no current. The pd bench holds PD through
a 10 us supply ramp, takes the supply current as the mean of the settled
transient over the 20 us before the release, then releases PD with a 1 ns edge
through 1 kohm and measures the wake time to within 1% of the final Vref. The
figures are those of the extracted macro (sign-off run of commit cd98f0d).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - slow_cold
     - tt
     - fast_hot
     - Unit
   * - Supply current in power-down (limit 10 nA at tt, 200 nA at every corner)
     - 0.32
     - 4.62
     - 118.1
     - nA
   * - Vref in power-down, over the held 20 us
     - 0.001
     - 0.006
     - 0.12
     - mV
   * - Wake time from PD's falling edge (limit 50 us)
     - 9.5
     - 8.4
     - 6.3
     - us
   * - Vref at the end of the wake run
     - 601.00
     - 598.18
     - 595.71
     - mV

The mode changes recover within the same time (pd_cases bench, extracted macro):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Recovery to within 1% of the final Vref
     - slow_cold
     - tt
     - fast_hot
     - Unit
   * - PD asserted through the supply ramp, released 20 us after it
     - 9.6
     - 8.5
     - 6.3
     - us
   * - a 200 ns PD pulse on a running part, from its falling edge
     - 6.0
     - 4.9
     - 4.4
     - us
   * - PD held for 1 ms at 1.08 V, then released
     - 9.6
     - 9.1
     - 5.9
     - us

Every run ends within 595.4 to 601.0 mV. A PD pulse as short as 200 ns is a full
power-down: the core's current stops, and the part restarts through its bias and
start-up, so any PD pulse costs a wake time of about 4 to 10 us. A part held in
power-down while the supply ramps draws its power-down current and starts only
when PD is released, so PD can be held asserted from power-on until the supply
has settled. PD must never be left open. Power-down leakage in the Verilog-A
model is a fit to a block simulation with the core's nodes at VSS, 5.45 nA at tt,
27 C and 1.2 V against 4.55 nA on the transistors (model bench at tt on commit
b42a4ba).

Integration
-----------

VREF is the unbuffered top of R3, with an output resistance of 161 kohm at tt,
176 kohm at slow_cold and 147 kohm at fast_hot (psrr bench at 10 Hz, extracted
macro, sign-off run of commit cd98f0d). It may
drive up to 5 pF and no DC load: 10 nA drawn from it moves Vref by 1.6 mV, more
than the trimmed accuracy. The ADC reference input and the electrode bias must
therefore be fed through a buffer outside the macro, whose input draws well
under 1 nA (a CMOS input) and whose own offset and drift are budgeted with the
envelope. The buffer's input capacitance and its wiring count against the 5 pF
with which the phase margin, the start-up and the wake time were simulated. VREF
hangs outside the core's loop, on M3's drain, so more capacitance would slow its
settling (161 kohm with 5 pF is 0.8 us) rather than move the loop, but no larger
load has been simulated.

TRIM0 to TRIM5 and PD are static CMOS levels of the macro's own supply: a 1 is
VDD and a 0 is VSS. Each is a gate only and draws no DC current, and a level
between the rails makes the ladder's steps wrong and may leave the core in an
undefined state, so the pins must be driven by logic on the same VDD, from a
register or from tie cells. The trim code may stay applied in power-down. PD must
be tied to VSS when power-down is not used.

VDD and VSS can be strapped at either end of their rails. The supply current is
about 19 uA, so a strap of any width meets IR drop. The rails carry no
decoupling of their own, and supply rejection is about 57 dB at 1 kHz, so a
noisy digital supply should be filtered before it reaches VDD. The LEF
obstructions leave TopMetal2 free above the macro. A wire there passes over the
Miller capacitor of the amplifier in the lower right corner, so only quiet nets
or none should be routed across it.

Production trim procedure
-------------------------

Trim is done once per part, at wafer or final test.

1. Hold the part at 27 C (the tool accepts any reading from 0 to 85 C, but the
   model's temperature curve adds its own error away from 27 C) and VDD at
   1.2 V, with all six trim pins driven to the code 32 levels (TRIM5 at VDD,
   the others at VSS) and the slope pins at code 16 (SLOPE4 at VDD, the others
   at VSS).
2. Hold PD at VSS and wait at least 100 us after VDD reaches 1.2 V. The
   start-up settles within 16.7 us at every corner.
3. Read Vref with an input of at least 10 Gohm, or through the buffer of the
   chip whose own offset is known. A 10 Mohm meter draws 60 nA and pulls VREF
   down by about 10 mV.
4. Run the trim tool on the reading, for example
   ``python -m knitbandgap.trim --vref 0.6031 --temp 27``. It prints the code
   in decimal and as TRIM5 to TRIM0, and the predicted residual at 27 C and
   1.2 V.
5. Program the code into the register or fuses that drive TRIM0 to TRIM5, wait
   10 us, and read Vref again under the same conditions.
6. Pass the part when the second reading lies within 600 +- 1.5 mV less the
   meter's uncertainty. The predicted residual is at most half a step (about
   0.4 mV) for a part inside the trim span, so the guard band left for the meter
   and for the step's spread is about 1.1 mV.

The tool refuses a reading that is missing, not a number, NaN or infinite, a
temperature outside 0 to 85 C, a code outside 0 to 63, and a part whose best
code still leaves it more than 1.5 mV from 600 mV. A refused part must first be
read again after checking its contacts, its supply and its settling time. A part
that is still refused lies outside the trim span, which reaches at least 24 mV
either way from code 32, about six sigma of the untrimmed spread. It is a
reject, because its core is faulty.

Production trim with two temperatures
-------------------------------------

A part trimmed at 27 C alone keeps its own slope, which comes mostly from the
npn arrays' mismatch. A second reading at 85 C measures that slope, and the slope
code cancels it.

1. Drive TRIM5 to TRIM0 to code 32 and SLOPE4 to SLOPE0 to code 16, hold PD at
   VSS and VDD at 1.2 V, and read Vref at 27 C as in steps 2 and 3 above.
2. Move the chuck to 85 C, wait until the part has settled, and read Vref again
   on the same instrument and range. The difference of the two readings must be
   known to within +-25 uV, and each chuck temperature to within +-0.25 C. The
   readings must be at least 20 C apart.
3. Run ``python -m knitbandgap.trim --vref 0.6031 --temp 27 --vref-hot 0.6035
   --temp-hot 85``. It prints the trim code and the slope code, each in decimal
   and as pin levels, the predicted residual at 27 C, and the predicted envelope
   over 1.08 to 1.32 V and 0 to 85 C, which includes the tester's error.
4. Program both codes, wait 10 us, and read Vref again at 27 C and 1.2 V. Pass
   the part when that reading lies within 600 +- 1.5 mV less the meter's
   uncertainty.

With the tester held to these figures, the slope estimate stays within half a
slope step (about 2.2 ppm/C). A slope code changes the core's current and so the
room trim's step, which the tool takes from the model at the chosen slope code:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Slope code
     - Mean trim step (mV)
     - Largest trim step (mV)
   * - 0
     - 0.766
     - 0.768
   * - 16
     - 0.784
     - 0.786
   * - 31
     - 0.802
     - 0.805

These steps are the model's at tt. Its parameters came from the model bench's
block simulations on the schematic (make nominal on commit cd98f0d), and signoff's
extraction adds capacitance only, so they hold for the extracted leaves as well. TWO_TEMPERATURE_RESULTS

Slope trim and two-temperature results
--------------------------------------

The slope bench reads Vref at trim code 32 at 0, 27 and 85 C for each of the 32
slope codes (sign-off run of commit cd98f0d, every leaf extracted):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - slow_cold
     - tt
     - fast_hot
     - Unit
   * - Slope step between neighbouring codes, least to largest (limit 3 to 6)
     - 3.74 to 4.26
     - 3.88 to 4.42
     - 3.28 to 5.51
     - ppm/C
   * - Slope reach above and below code 16 (limit 60 each way)
     - 63.6 / 62.6
     - 64.9 / 63.5
     - 65.5 / 62.8
     - ppm/C
   * - Vref at 27 C over the 32 codes, from code 16's (limit 1.5)
     - 1.02
     - 0.89
     - 0.93
     - mV
   * - Box slope at code 16
     - -1.0
     - -13.4
     - -21.3
     - ppm/C

The two-temperature bench trims each part from its two readings with the trim
tool and simulates it at the tool's codes over 1.08 to 1.32 V and 0 to 85 C. The
figures before the second trim are the same part at the code that its room
reading alone gives. In the CI run of commit 448f57c (every leaf extracted):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Parts
     - Envelope before (mV)
     - Envelope after (mV)
     - Box TC before (ppm/C)
     - Box TC after (ppm/C)
   * - tt, seeds 1 to 10, worst
     - 1.70
     - 0.61
     - 40.9
     - 4.7
   * - slow_cold and fast_hot, nominal
     - 0.53 / 1.51
     - 0.46 / 0.47
     - 2.2 / 21.9
     - 5.1 / 4.6
   * - slow_cold and fast_hot, seeds 1 to 3, worst
     - 1.16 / 2.13
     - 0.64 / 0.81
     - 27.7 / 49.3
     - 8.0 / 5.7

The limits after the second trim are 1.2 mV and 20 ppm/C. The third slow_cold
seed did not finish in that run; in the CI run of commit 45d3033, with the
start-up retries at 85 C tried in the other order, it trimmed to codes 37 and 18
with 0.22 mV and 6.7 ppm/C. The README gives each part's codes.

In the sign-off run of commit cd98f0d, with the ladder's unit at 3.135 um, every part
met both limits after the second trim: at most 0.76 mV and 4.7 ppm/C for the ten
tt seeds, 0.34 and 0.32 mV (5.1 and 4.5 ppm/C) for the nominal part at slow_cold
and fast_hot, and at most 0.68 mV and 8.2 ppm/C for the three seeds at each of
those corners. The columns before the second trim were not run again.

Curves
------

Vref against temperature at each corner's trimmed code (tempco bench):

.. image:: plot_tempco.png

Vref against code at tt, 27 C and 1.2 V (trim bench):

.. image:: plot_trim.png

Supply rejection against frequency at tt, code 32 (psrr bench, whole curve):

.. image:: plot_psrr.png

Start-up from a 10 us supply ramp at tt and slow_cold (startup bench):

.. image:: plot_startup.png

Output noise density at tt, code 32 (noise bench):

.. image:: plot_noise.png

The curves are made by ``make plots`` from fresh runs with every leaf extracted on
commit 6ba4601, before the slope trim joined the macro. Since then R3 stands on
the foot ladder with one unit less and the trim ladder's unit is 0.44% shorter, so
Vref at code 32 lies about 0.7 mV lower at tt and the trim steps are 0.3% smaller. The
curves were not run again: on commit 10c26ab ``make plots`` stopped at its trim
run, where ``signoff sim`` exits with 1 because the listed rows at the slope
codes' ends miss.

Verilog-A model
---------------

model/knitbandgap.va models Vref against temperature, supply, code and load on
VREF, with the macro's pins, for system simulation and for records too long for
the transistors. Its parameters come from block simulations at each corner, and
the model bench compares it with the whole macro at 0, 27, 55 and 85 C,
1.08, 1.2 and 1.32 V and codes 0, 16, 31, 32, 33, 48 and 63.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Largest model error (mV)
     - tt
     - slow_cold
     - fast_hot
   * - model against the extracted leaves, 84 points
     - 0.122
     - 0.139
     - 0.129

A 60 Mohm load on VREF at tt, code 32, 27 C and 1.2 V gives an output
resistance of 161.30 kohm on the transistors and 161.29 kohm in the model.
In power-down at the same point the transistors draw 4.55 nA and the model
5.45 nA (1.18 against 1.53 nA at slow_cold, 16.1 against 18.9 nA at fast_hot,
each corner at 27 C and 1.2 V). The model reads a trim pin and PD as 1 above
VDD/2 and includes the supply current of the core, the amplifier and the bias,
but not that of the start-up circuit. It has no noise and no dynamics.

Area
----

The macro is 384 x 382 um, 146,688 um2. Its leaves fill 83,548 um2: the npn
array 27,478 um2 (178.2 x 154.2 um), the unit resistors 28,496 um2 (127.5 x
223.5 um), the amplifier 9,506 um2, the trim ladder 5,766 um2, the input pair
4,137 um2, the bias 3,838 um2, the mirror 3,164 um2 and the start-up 1,163 um2.
The rest holds the channel of Metal5 trunks between the diodes and resistors and
the lower leaves, the columns of the signal pins, the rails and the substrate
ring.
