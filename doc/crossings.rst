Crossings of the ranges
=======================

The sign-off corners pair slow devices with the cold end and the low supply, and
fast devices with the hot end and the high supply. The crossings below pair them
the other way, and cross the passives and bipolars against the MOS corner. Each
block's shortest bench was run once at each crossing with every leaf simulated
from its extracted layout and no mismatch. The runs were made by ``make
crossings`` on commit f92a201, apart from the trim ladder's, which were made on
the circuit of commit cd98f0d. The three crossings at 0 C that came with those (fast_hot cold,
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
     - 24.04
     - 24.66
     - 0.7790
     - 0.686
     - 571.29
     - 619.99
   * - fast_hot, 0 C, 1.08 V
     - 24.40
     - 25.02
     - 0.7902
     - 0.692
     - 572.50
     - 621.92
   * - fast_hot, 0 C, 1.32 V
     - 24.63
     - 25.33
     - 0.7993
     - 0.742
     - 572.12
     - 622.08
   * - slow_cold, 1.32 V
     - 24.58
     - 25.28
     - 0.7943
     - 0.735
     - 576.17
     - 626.03
   * - tt, 0 C, 1.32 V
     - 24.58
     - 25.28
     - 0.7950
     - 0.738
     - 573.57
     - 623.43
   * - ss_passives_bcs, 1.08 V
     - 24.37
     - 24.92
     - 0.7887
     - 0.640
     - 572.64
     - 621.92
   * - ss_passives_bcs, 1.32 V
     - 24.65
     - 25.33
     - 0.7966
     - 0.726
     - 572.15
     - 622.14
   * - ff_passives_wcs, 1.08 V
     - 24.11
     - 24.75
     - 0.7814
     - 0.704
     - 576.60
     - 625.47
   * - ff_passives_wcs, 1.32 V
     - 24.35
     - 25.05
     - 0.7938
     - 0.740
     - 576.72
     - 626.12
   * - ff_passives_wcs, 0 C, 1.08 V
     - 24.36
     - 25.00
     - 0.7888
     - 0.706
     - 576.48
     - 625.83
   * - ff_passives_wcs, 0 C, 1.32 V
     - 24.56
     - 25.28
     - 0.7979
     - 0.747
     - 576.13
     - 625.97

Every trim row holds at every crossing. The largest step, 0.7993 mV (code 62
to 63), comes with fast devices and bcs passives at 0 C and 1.32 V, where a closed
switch keeps the least of its segment and the unit stands largest against R3;
that crossing is the sign-off's row trim_step_fast_cold. The span is at least
24.04 mV each way (fast_hot at 1.08 V), every step at least 0.64 mV, the lowest
Vref at most 576.72 mV and the highest at least 619.99 mV.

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
