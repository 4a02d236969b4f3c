Crossings of the ranges
=======================

The sign-off corners pair slow devices with the cold end and the low supply, and
fast devices with the hot end and the high supply. The crossings below pair them
the other way, and cross the passives and bipolars against the MOS corner. Each
block's shortest bench was run once at each crossing with every leaf simulated
from its extracted layout and no mismatch. The runs were made by ``make
crossings`` on commit f92a201, apart from the trim ladder's, which were made on
commit 9eedcac. The three crossings at 0 C that came with those (fast_hot cold,
tt cold and ff_passives_wcs cold) ran the trim bench alone. None of these runs is
part of CI. Fast devices at the cold end and the high
supply have a row of their own in the sign-off (trim_step_fast_cold and the span
and monotonic rows beside it).

.. list-table:: Corners of the crossings
   :header-rows: 1

   * - Crossing
     - MOS
     - Resistors, capacitors, bipolars
     - Temperature (C)
     - Supply (V)
   * - fast_hot, low supply
     - ff
     - bcs
     - 85
     - 1.08
   * - fast_hot, cold
     - ff
     - bcs
     - 0
     - 1.08 and 1.32
   * - slow_cold, high supply
     - ss
     - wcs
     - 0
     - 1.32
   * - tt, cold, high supply
     - tt
     - typical
     - 0
     - 1.32
   * - ss_passives_bcs
     - ss
     - bcs
     - 0
     - 1.08 and 1.32
   * - ff_passives_wcs
     - ff
     - wcs
     - 85
     - 1.08 and 1.32
   * - ff_passives_wcs, cold
     - ff
     - wcs
     - 0
     - 1.08 and 1.32

Trim ladder
-----------

Commands: ``signoff sim benches/crossings.toml trim --corner CORNER --at vdd=V --samples 0``,
which also runs the crossing at 0 C for the rows that carry it, and
``signoff sim signoff/knitbandgap.toml trim --corner CORNER --at vdd=V --at temp=0 --samples 0``
for fast_hot and tt at 0 C and 1.32 V. Every figure is at slope code 16.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Span low (mV)
     - Span high (mV)
     - Largest step (mV)
     - Smallest step (mV)
     - Lowest Vref (mV)
     - Highest Vref (mV)
   * - fast_hot, 1.08 V
     - 24.15
     - 24.77
     - 0.7825
     - 0.690
     - 571.31
     - 620.23
   * - fast_hot, 0 C, 1.08 V
     - 24.51
     - 25.13
     - 0.7937
     - 0.696
     - 572.52
     - 622.16
   * - fast_hot, 0 C, 1.32 V
     - 24.74
     - 25.44
     - 0.8029
     - 0.745
     - 572.14
     - 622.32
   * - slow_cold, 1.32 V
     - 24.69
     - 25.39
     - 0.7979
     - 0.739
     - 576.18
     - 626.27
   * - tt, 0 C, 1.32 V
     - 24.69
     - 25.40
     - 0.7987
     - 0.741
     - 573.58
     - 623.67
   * - ss_passives_bcs, 1.08 V
     - 24.48
     - 25.03
     - 0.7922
     - 0.643
     - 572.66
     - 622.16
   * - ss_passives_bcs, 1.32 V
     - 24.76
     - 25.45
     - 0.8002
     - 0.729
     - 572.17
     - 622.38
   * - ff_passives_wcs, 1.08 V
     - 24.22
     - 24.87
     - 0.7850
     - 0.707
     - 576.62
     - 625.71
   * - ff_passives_wcs, 1.32 V
     - 24.46
     - 25.17
     - 0.7974
     - 0.744
     - 576.74
     - 626.36
   * - ff_passives_wcs, 0 C, 1.08 V
     - 24.47
     - 25.11
     - 0.7924
     - 0.710
     - 576.50
     - 626.07
   * - ff_passives_wcs, 0 C, 1.32 V
     - 24.68
     - 25.39
     - 0.8016
     - 0.751
     - 576.15
     - 626.21

The largest trim step fails its limit of 0.8 mV at three crossings, all at 0 C
and 1.32 V: fast devices with bcs passives (0.8029 mV, code 62 to 63), fast
devices with wcs passives (0.8016 mV) and slow devices with bcs passives
(0.8002 mV). At 0 C and 1.32 V typical and slow devices with their own passives
give 0.7987 and 0.7979 mV. The first of these is the sign-off's row
trim_step_fast_cold, which stands open in signoff/pending. Cold, a high supply,
fast devices and bcs passives each make a closed switch keep less of its
segment or the unit larger against R3, and the ladder changes that would lower
the step there lower the span at slope code 0 as well (Design failures, "Room
trim step above 0.8 mV with fast devices at 1.32 V and 0 C"). Every other trim
row holds at every crossing: the span at least 24.15 mV each way (fast_hot at
1.08 V), every step at least 0.64 mV, the lowest Vref at most 576.74 mV and the
highest at least 620.23 mV.

Untrimmed Vref, start-up, loop and supply rejection
---------------------------------------------------

Commands: ``signoff sim benches/crossings.toml untrimmed startup --corner CORNER --at vdd=V --samples 0``,
and the loop and psrr benches at the passives crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Vref at code 32 (mV)
     - Start-up settling (us)
     - Bias settling (us)
     - Phase margin (deg)
     - Supply rejection at 1 kHz (dB)
   * - fast_hot, 1.08 V
     - 595.92
     - 10.40
     - 10.19
     - not run here
     - 48.54 (own row psrr_fast_hot_low_supply, sign-off run of 6ba4601)
   * - slow_cold, 1.32 V
     - 601.59
     - 15.55
     - 10.22
     - not run here
     - not run here
   * - ss_passives_bcs, 1.08 V
     - 597.55
     - 15.02
     - 10.15
     - 74.8
     - 60.4
   * - ss_passives_bcs, 1.32 V
     - 597.51
     - 13.73
     - 10.17
     - 75.5
     - 64.2
   * - ff_passives_wcs, 1.08 V
     - 601.49
     - 12.94
     - 10.24
     - 81.5
     - 48.2
   * - ff_passives_wcs, 1.32 V
     - 601.96
     - 11.14
     - 10.24
     - 81.1
     - 56.8

Every start-up, from the supply ramp and from a held-off core, ended between 595.9
and 602.0 mV with the bias current within a factor of two of its design value.
Vref at code 32 stays within 595.9 to 602.0 mV, well inside the trim's reach. No
crossing missed one of these rows, so no crossing was added to the configuration
for them beyond psrr_fast_hot_low_supply. The lowest supply rejection of the crossings, 48.2 dB at
ff_passives_wcs and 1.08 V, has the same cause as the fast_hot row at 1.08 V
(doc/failures.rst, supply rejection lost at fast_hot and 1.08 V).

Power-down
----------

Commands: ``signoff sim benches/crossings.toml pd pd_cases --corner CORNER --at vdd=V --samples 0``.
The late release of pd_cases always runs at 1.08 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Supply current in power-down (nA)
     - Wake (us)
     - Released after the ramp (us)
     - 200 ns pulse (us)
     - Late release at 1.08 V (us)
   * - fast_hot, 1.08 V
     - 108.9
     - 5.64
     - 5.53
     - 4.74
     - 6.20
   * - slow_cold, 1.32 V
     - 0.70
     - 9.19
     - 9.18
     - 5.51
     - 9.67
   * - ss_passives_bcs, 1.08 V
     - 0.42
     - 7.84
     - 7.86
     - 4.82
     - 7.92
   * - ss_passives_bcs, 1.32 V
     - 0.70
     - 7.33
     - 7.34
     - 4.45
     - 7.92
   * - ff_passives_wcs, 1.08 V
     - 108.9
     - 7.77
     - 7.56
     - 5.81
     - 8.46
   * - ff_passives_wcs, 1.32 V
     - 118.0
     - 7.06
     - 6.88
     - 5.56
     - 8.46

Every crossing meets the power-down rows held at every corner (200 nA, 50 us,
and a final Vref of 595.9 to 602.0 mV). Sign-off also printed the typical corner's
10 nA row against the fast crossings, where it does not apply. The leakage
follows the MOS corner and the temperature, not the passives.
