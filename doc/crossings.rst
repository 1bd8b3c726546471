.. ============================================================================
.. crossings.rst  figures at the crossings of the specification's ranges
.. ============================================================================

==================
coaxpga crossings
==================

Beside the seven corners of the sign-off run, every bench was run once at the crossings of the
specification's ranges that no corner covers. The crossings are simulated by ``make crossings``
(``signoff sim sim/crossings.toml`` with no mismatch samples), outside CI, with the core
extracted from its layout and the other blocks as schematics. Every figure below comes from
that run on the circuit of this release.

1. Crossings
============

The crossings are listed in the table below. Slow with bcs passives at -20 C and at 85 C, and
typical at 1.08 V and 85 C with bcs passives, are corners of the sign-off configuration
(ss_cold_bcs, ss_hot_bcs and tt_hot_lv_bcs), because the top gain is lowest there.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 30

   * - Name
     - Process
     - Supply
     - Temperature
     - Passives (res, cap, hbt)
   * - ss_cold_lv
     - ss
     - 1.08 V
     - -20 C
     - typical
   * - ss_cold_hv
     - ss
     - 1.32 V
     - -20 C
     - typical
   * - ff_hot_lv
     - ff
     - 1.08 V
     - 85 C
     - typical
   * - ff_cold_wcs
     - ff
     - 1.32 V
     - -20 C
     - wcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

2. Figures
==========

The figures of every bench are given in the table below. The power row of the specification
holds at the typical corner only, and the lowest-setting gain row at tt only, so their figures
here are for information.

.. list-table::
   :header-rows: 1
   :widths: 35 11 11 11 11 11 10

   * - Figure
     - ss_cold_lv
     - ss_cold_hv
     - ff_hot_lv
     - ff_cold_wcs
     - ff_hot_wcs
     - Unit
   * - Gain, setting 1, 1.5 GHz (transient)
     - 9.68
     - 10.27
     - 9.84
     - 11.22
     - 11.20
     - dB
   * - Gain, setting 1, 1.5 GHz
     - 9.85
     - 10.31
     - 9.89
     - 11.26
     - 11.25
     - dB
   * - Gain, setting 2, 1.5 GHz
     - 2.99
     - 3.94
     - 3.22
     - 4.91
     - 4.93
     - dB
   * - Gain, setting 3, 1.5 GHz
     - -3.57
     - -2.72
     - -3.33
     - -1.61
     - -1.51
     - dB
   * - Gain, setting 4, 1.5 GHz
     - -10.12
     - -9.31
     - -9.86
     - -8.20
     - -8.08
     - dB
   * - Gain, setting 1, 2.5 GHz
     - 8.98
     - 9.47
     - 8.39
     - 10.18
     - 9.53
     - dB
   * - Step 1 to 2, 1.5 GHz
     - 6.86
     - 6.37
     - 6.66
     - 6.35
     - 6.32
     - dB
   * - Step 2 to 3, 1.5 GHz
     - 6.57
     - 6.65
     - 6.55
     - 6.52
     - 6.44
     - dB
   * - Step 3 to 4, 1.5 GHz
     - 6.55
     - 6.60
     - 6.53
     - 6.59
     - 6.56
     - dB
   * - Largest step error, 0.3 to 2.5 GHz
     - 0.89
     - 0.77
     - 0.90
     - 0.66
     - 0.66
     - dB
   * - Largest S11, all settings
     - -8.64
     - -8.55
     - -8.65
     - -8.23
     - -8.40
     - dB
   * - Largest NF, setting 1
     - 3.32
     - 3.28
     - 4.70
     - 3.23
     - 4.53
     - dB
   * - IIP3, setting 4
     - 19.74
     - 20.67
     - 19.76
     - 19.93
     - 19.98
     - dBm
   * - Largest supply power
     - 13.84
     - 17.88
     - 13.25
     - 18.36
     - 16.83
     - mW
   * - Smallest phase margin
     - 72.92
     - 71.97
     - 70.66
     - 65.73
     - 60.69
     - deg
   * - Smallest phase margin, bias loops
     - 78.38
     - 73.17
     - 76.11
     - 70.62
     - 71.91
     - deg
   * - Settling after a change of setting
     - 1.33
     - 0.97
     - 0.93
     - 0.95
     - 0.97
     - us
   * - Smallest saturation margin
     - 48.57
     - 78.37
     - -39.69
     - 49.55
     - -76.40
     - mV

3. Findings
===========

Every locked row that holds at every corner is met at all five crossings. The tightest are S11
at ff_cold_wcs (-8.23 dB against -8 dB, in setting 2) and NF at ff_hot_lv (4.70 dB against
5 dB).

The saturation margin of the project's own headroom row goes negative fast and hot: the VB1
replica cascode MR3A reaches -39.7 mV at ff_hot_lv and -76.4 mV at ff_hot_wcs, in setting 1.
It is finding B4 of the design review. M1's current moves by 0.3% there and no row of the
specification moves, so the case is kept here and under the unmet headroom row in
signoff/pending, and is not a corner of the sign-off run.
