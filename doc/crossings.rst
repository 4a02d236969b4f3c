Crossings of the ranges
=======================

The sign-off corners pair slow devices with the cold end and the low supply, and
fast devices with the hot end and the high supply. The crossings below pair them
the other way, and cross the passives and bipolars against the MOS corner. Each
block's shortest bench was run once at each crossing with every leaf simulated
from its extracted layout and no mismatch. The runs were made by ``make
crossings`` on commit f92a201, and are not part of CI.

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
   * - slow_cold, high supply
     - ss
     - wcs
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

Trim ladder
-----------

Command: ``signoff sim benches/crossings.toml trim --corner CORNER --at vdd=V --samples 0``.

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
     - 24.11
     - 24.72
     - 0.781
     - 0.688
     - 571.81
     - 620.64
   * - slow_cold, 1.32 V
     - 24.66
     - 25.35
     - 0.797
     - 0.737
     - 576.93
     - 626.94
   * - ss_passives_bcs, 1.08 V
     - 24.41
     - 24.96
     - 0.790
     - 0.642
     - 573.14
     - 622.51
   * - ss_passives_bcs, 1.32 V
     - 24.73
     - 25.41
     - 0.799
     - 0.728
     - 572.78
     - 622.92
   * - ff_passives_wcs, 1.08 V
     - 24.18
     - 24.82
     - 0.784
     - 0.706
     - 577.32
     - 626.31
   * - ff_passives_wcs, 1.32 V
     - 24.42
     - 25.13
     - 0.796
     - 0.743
     - 577.54
     - 627.09

Every crossing meets the trim rows (span at least 24 mV, step at most 0.8 mV,
every step at least 0.01 mV, lowest Vref at most 588 mV and highest at least
612 mV). The margins are thin at two crossings: the largest step comes within
1 uV of its limit at ss_passives_bcs and 1.32 V (0.7992 mV), and the low span
within 0.11 mV of its limit at fast_hot and 1.08 V. The cause of the large step
there was not analysed.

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
crossing missed a row, so no crossing was added to the configuration beyond
psrr_fast_hot_low_supply. The lowest supply rejection of the crossings, 48.2 dB at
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
