.. ============================================================================
.. crossings.rst  figures at the crossings of the specification's ranges
.. ============================================================================

==================
coaxpga crossings
==================

Beside the seven corners of the sign-off run, every bench was run once at the crossings of the
specification's ranges that no corner covers. The crossings are simulated by ``make crossings``
(``signoff sim sim/crossings.toml`` with no mismatch samples), outside CI, with every block
extracted from its layout and the wires between the blocks as estimated loads. The figures
below come from that run on the release before the saturated bias, except the saturation
margin, which was run again on the saturated bias (headroom bench alone, ``signoff sim
sim/crossings.toml headroom``). The other benches were not run at the crossings on the
saturated bias.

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
     - 9.57
     - 10.21
     - 9.83
     - 11.22
     - 11.26
     - dB
   * - Gain, setting 1, 1.5 GHz
     - 9.76
     - 10.24
     - 9.87
     - 11.25
     - 11.30
     - dB
   * - Gain, setting 2, 1.5 GHz
     - 3.19
     - 4.19
     - 3.50
     - 5.21
     - 5.25
     - dB
   * - Gain, setting 3, 1.5 GHz
     - -3.41
     - -2.50
     - -3.09
     - -1.35
     - -1.23
     - dB
   * - Gain, setting 4, 1.5 GHz
     - -9.96
     - -9.10
     - -9.62
     - -7.94
     - -7.79
     - dB
   * - Gain, setting 1, 2.5 GHz
     - 8.91
     - 9.43
     - 8.43
     - 10.25
     - 9.66
     - dB
   * - Step 1 to 2, 1.5 GHz
     - 6.57
     - 6.06
     - 6.38
     - 6.04
     - 6.05
     - dB
   * - Step 2 to 3, 1.5 GHz
     - 6.60
     - 6.69
     - 6.58
     - 6.56
     - 6.48
     - dB
   * - Step 3 to 4, 1.5 GHz
     - 6.55
     - 6.59
     - 6.53
     - 6.59
     - 6.56
     - dB
   * - Largest step error, 0.3 to 2.5 GHz
     - 0.76
     - 0.81
     - 0.80
     - 0.71
     - 0.70
     - dB
   * - Largest S11, all settings
     - -8.45
     - -8.35
     - -8.47
     - -8.06
     - -8.24
     - dB
   * - Largest NF, setting 1
     - 3.34
     - 3.31
     - 4.72
     - 3.25
     - 4.55
     - dB
   * - IIP3, setting 4
     - 19.04
     - 20.63
     - 19.25
     - 19.84
     - 19.73
     - dBm
   * - Largest supply power
     - 14.88
     - 19.30
     - 14.34
     - 19.85
     - 18.28
     - mW
   * - Smallest phase margin
     - 74.43
     - 73.56
     - 72.32
     - 67.57
     - 62.46
     - deg
   * - Smallest phase margin, bias loops
     - 77.34
     - 71.49
     - 74.71
     - 68.64
     - 69.87
     - deg
   * - Settling after a change of setting
     - 1.34
     - 0.98
     - 0.94
     - 0.95
     - 0.97
     - us
   * - Smallest saturation margin
     - 35.63
     - 88.07
     - -49.33
     - 38.68
     - -87.25
     - mV

3. Findings
===========

Every locked row that holds at every corner is met at all five crossings. The tightest are S11
at ff_cold_wcs (-8.06 dB against -8 dB, in setting 2) and NF at ff_hot_lv (4.72 dB against
5 dB). With every block drawn, S11 at ff_cold_wcs lost 0.17 dB against the run with the core
alone extracted (-8.23 dB), mostly to the match's own wiring and to the wire from the core to
the match.

Before the saturated bias, the saturation margin of the project's own headroom row went
negative fast and hot: the VB1 replica cascode MR3A reached -49.3 mV at ff_hot_lv and -87.2 mV
at ff_hot_wcs, in setting 1 (finding B4 of the design review). The saturated bias has no such
cascode. On it the smallest margins at the crossings are 60.5 mV at ff_hot_lv, 103.3 mV at
ss_cold_lv, 123.0 mV at ff_hot_wcs, 185.1 mV at ff_cold_wcs and 226.8 mV at ss_cold_hv, and
the drains of M1 and its replica stay within 7.8 mV of VD (row drain_levels, at ff_hot_wcs).
