Crossings of the ranges
=======================

The sign-off corners pair slow devices with the cold end and the low supply, and
fast devices with the hot end and the high supply. The crossings below pair them
the other way, and cross the passives and bipolars against the MOS corner. Each
block's shortest bench was run once at each crossing, on the extracted core
(knit_npn, knit_res and knit_pair from their layouts, the other blocks from their
schematics), with no mismatch. The runs were made by ``make crossings`` on
commit ddc8917, and are not part of CI.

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
     - 24.73
     - 0.782
     - 0.689
     - 571.95
     - 620.79
   * - slow_cold, 1.32 V
     - 24.66
     - 25.36
     - 0.797
     - 0.737
     - 576.98
     - 626.99
   * - ss_passives_bcs, 1.08 V
     - 24.42
     - 24.96
     - 0.790
     - 0.642
     - 573.21
     - 622.58
   * - ss_passives_bcs, 1.32 V
     - 24.73
     - 25.41
     - 0.799
     - 0.728
     - 572.84
     - 622.98
   * - ff_passives_wcs, 1.08 V
     - 24.19
     - 24.82
     - 0.784
     - 0.706
     - 577.44
     - 626.45
   * - ff_passives_wcs, 1.32 V
     - 24.43
     - 25.14
     - 0.797
     - 0.743
     - 577.64
     - 627.21

Every crossing meets the trim rows (span at least 24 mV, step at most 0.8 mV,
every step at least 0.01 mV, lowest Vref at most 588 mV and highest at least
612 mV). The margins are thin at two crossings: the largest step comes within 1 uV of its
limit at ss_passives_bcs and 1.32 V, and the low span within 0.12 mV of its limit
at fast_hot and 1.08 V. The cause of the large step there was not analysed.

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
     - 596.06
     - 10.08
     - 10.11
     - not run here
     - 48.91 (sign-off run of ddc8917, own row psrr_fast_hot_low_supply)
   * - slow_cold, 1.32 V
     - 601.64
     - 14.94
     - 10.13
     - not run here
     - not run here
   * - ss_passives_bcs, 1.08 V
     - 597.62
     - 14.46
     - 10.08
     - 75.9
     - 58.2
   * - ss_passives_bcs, 1.32 V
     - 597.57
     - 13.23
     - 10.10
     - 75.2
     - 61.7
   * - ff_passives_wcs, 1.08 V
     - 601.63
     - 12.41
     - 10.16
     - 82.1
     - 48.3
   * - ff_passives_wcs, 1.32 V
     - 602.07
     - 10.49
     - 10.16
     - 81.2
     - 56.3

Every start-up, from the supply ramp and from a held-off core, ended between 595.9
and 602.1 mV with the bias current within a factor of two of its design value.
Vref at code 32 stays within 596 to 602.1 mV, well inside the trim's reach. No
crossing missed a row, so no crossing was added to the configuration beyond
psrr_fast_hot_low_supply. The loop and supply rejection at fast_hot with 1.08 V
and at slow_cold with 1.32 V were run on the schematic before the core was drawn
(doc/failures.rst, supply rejection lost at fast_hot and 1.08 V), and the first
of them is a row of every sign-off run.
