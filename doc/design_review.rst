.. ============================================================================
.. design_review.rst  review findings, their fixes and their tests
.. ============================================================================

=========================
coaxpga design review
=========================

The plan was reviewed before any design work by reviewers who had only the specification, its
limits and the plan. The changes made while building the first circuit, and later the bias that
tracks the rsil load, were reviewed again in the same way. Each finding is kept below with its
failing case, its severity, the fix as built or the reason for none, and the test or run that
covers it. In sections 1 and 2 the figures come from the schematic of the first circuit, in the
sign-off run of ``make check`` at tt unless another corner is named. In sections 3 to 5 they come
from the sign-off run of ``make check`` on the present circuit, with the core extracted from its
layout, unless the schematic is named. Sign-off prints such rows as met "on the schematic"
because the other blocks stay schematic; the core's netlist in that run is the Magic extraction.

1. Review of the plan
=====================

The findings of the plan review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 31 28

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Test or run, figure
   * - R1
     - Step 1 to 2 under mismatch: two small replicas put about 0.5 dB per sigma on the
       current ratio of M1 and M3.
     - serious
     - One replica stack at 1/15 scale (280 uA a branch) sets VB1 and VB3, and step 1 to 2
       is centred near 6.3 dB.
     - Row step_mismatch, 10 samples: worst 0.86 dB against 1.5 dB.
   * - R2
     - Settling after a change of setting through R_B1 and the bench's 100 pF: 3.3 us with
       5 kohm.
     - serious
     - R_B1 is 1 kohm rppd behind a transmission gate, opened in settings 2 to 4, and the
       transient is measured after 1.5 us.
     - Bench modes: 0.92 us at tt, 1.39 us at ss_cold. Bench tran measures after 1.5 us.
   * - R3
     - C_c cannot be both the cascode-gate ground and the divider.
     - moderate
     - C_B3 is a separate 2 pF bypass switched by S_B3, and C_c (0.9 pF) is sized for k1.
     - Rows step (0.84 dB) and nf (3.82 dB).
   * - R4
     - A model fitted at 0.3 GHz with one pole reads the output high-pass as gain loss.
     - moderate
     - The output high-pass (100 ohm into 20 pF) is an equation of its own in the model, and
       gain and pole are fitted at 0.3 and 2.5 GHz with 1.5 GHz held out.
     - Row model_agree, model bench: worst 0.38 dB at ff_cold. At tt the top setting falls by
       0.42 dB from 0.7 to 0.3 GHz against 0.24 dB from the high-pass alone, and the fit reads
       the rest as gain. The cause of the extra fall was not traced.
   * - R5
     - With a 50 ohm port the loop gain stays below 1, so the stability row is met by
       construction.
     - serious
     - The stab bench runs each setting with the port at 50 ohm and open and reports the
       smaller margin.
     - Bench stab: 180 deg matched, 75.2 deg with the port open.
   * - R6
     - The buffer's noise share is near 0.3 of the noise factor, not 0.04.
     - serious
     - The buffer gate is AC-coupled, Mb runs at 6 mA (gm 61 mS) and its sink at L = 0.5 um.
     - Bench noise, shares of the noise factor at 2.5 GHz: Mb 0.087, buffer sink 0.050.
   * - R7
     - RFIN carries near 1 pF, so S11 in setting 2 fails at ss_hot.
     - serious
     - R_M and RF are rppd, M3 is half the width of M1 to cut the Miller load on G3, and
       S11 is run in all four settings.
     - Row s11: -8.72 dB at tt and -8.48 dB at ss_cold, both in setting 2.
   * - R8
     - The followers leave their sinks no headroom at ss_hot.
     - serious
     - Both followers are AC-coupled from VO with their gates near VDD (VBF), so their
       sources sit at 0.53 V at tt and 0.40 V at ss_hot.
     - Bench headroom: the sinks keep 0.2 V at tt. The row misses at 75 mV (replica stack)
       and is listed in signoff/pending.
   * - R9
     - Top gain at 2.5 GHz at ff_cold sits near the 7 dB row.
     - serious
     - G1 is centred at 9.6 dB at 1.5 GHz with D near 0.3 V, and the follower coupling lets
       RL rise.
     - Row gain_top_2g5 at every corner: 8.71 dB at tt, 7.45 dB at ff_cold.
   * - R10
     - The feedback sink cannot be both low in gm and low in Vdsat.
     - moderate
     - M2's gate is AC-coupled, its sink runs at 1.5 mA and L = 0.5 um, and the enable
       switches are filtered by 2 pF on the sink gate.
     - Bench noise, shares at 2.5 GHz: RF 0.16, M2 0.057, sink 0.036.

2. Review of the changes made while building
============================================

The changes were a plain reference diode for the sink gates, an rppd drain level under the
VB3 replica, VBF just below VDD, a transmission gate for S_B1 with R_B1 at 1 kohm, a filtered
sink enable, M3 at half the width of M1, a 6 pF C_F and a noiseless port resistor in the noise
bench. Their findings are listed in the table below. Figures in the failing cases are the
reviewer's hand estimates.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 31 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - F1
     - Top gain at 2.5 GHz is 7.45 dB at ff_cold, below the 7.5 dB point at which the plan
       makes the gain-stage current track rsil. The extraction loss and the crossing of slow
       transistors with best-case passives at -20 C each take about 0.4 dB.
     - serious
     - Open. The rsil-tracking current is built with the corners, and gets its own review.
     - Row gain_top_2g5 on the extracted core, and the crossings (signoff/pending).
   * - F2
     - At ss_hot VO is 0.50 V, so M1 and M3 cannot both keep 0.1 V over vdss.
     - moderate
     - Open, with F1, which keeps I RL constant over corners.
     - Bench headroom at ss_hot (signoff/pending).
   * - F3
     - VB3 near 0.95 V at ss_cold leaves the VB3 PMOS source in triode, and D then follows
       the PMOS rather than the rppd.
     - moderate
     - Open. The PMOS mirror was widened in two steps to 134 um (vdss 0.18 V at tt), which holds tt only.
     - Bench headroom (signoff/pending).
   * - F4
     - The sinks' vdss leaves them 0 to 60 mV at ss_hot.
     - moderate
     - Partly built: the sinks moved to L = 0.5 um (vdss 0.26 V at tt), so they keep 0.2 V
       at tt. The slow corners stay open.
     - Bench headroom prints each device's margin.
   * - F5
     - About 85 fF of extracted load on RFIN would take S11 in setting 2 past -8 dB.
     - moderate
     - Tried: an R_M branch near 37 ohm made S11 worse in settings 3 and 4 (-10.2 against
       -10.5 dB at tt), so R_M stays at 40 ohm. The margin is judged on the extracted core.
     - Row s11 on the extracted core.
   * - F6
     - The 1/15 replicas give about 0.24 dB per sigma on step 1 to 2, so ten samples do not
       bound 3 sigma.
     - moderate
     - Open. The ten samples show a sigma near 0.2 dB on step 1 to 2, and the worst step
       error stays on a capacitor step. Larger replicas are weighed with the corners.
     - Row step_mismatch.
   * - F7
     - On a change from setting 2 to 1 the sink gate's 2 pF is shared onto VBN, which drops
       for about 0.25 us.
     - minor
     - None: the modes bench includes the effect, and the RFIN tail dominates.
     - Bench modes: 1.39 us at ss_cold.

3. Review of the first circuit
==============================

The first circuit was run again at crossings of the specification's ranges and under mismatch.
Its findings and their fixes are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 31 28

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Test or run, figure
   * - L1
     - Slow transistors at 1.08 V and -20 C with bcs passives gave 6.29 dB of top gain at
       2.5 GHz (ac) and 6.71 dB in the power-up transient.
     - serious
     - The gain-stage current follows R_ppd/R_sil in all four settings (section 5), the crossing
       is the corner ss_cold_bcs, M1 is 360 um at the same current, C_AB is 6 pF and RL 60 um.
     - Row gain_top_2g5: 7.79 dB at ss_cold_bcs, 7.47 dB at tt_hot_lv_bcs (lowest). Row
       function: 8.35 dB at ss_cold_bcs.
   * - L2
     - Top-gain mismatch sigma near 0.28 dB. One of ten samples at ff_cold gave 6.98 dB.
     - serious
     - The IREF mirrors left the gain-stage path, and the M1 replica is two instances. Sigma is
       0.20 dB on the extracted core.
     - Row gain_top_2g5_mismatch, ten samples at tt_hot_lv_bcs, the lowest corner: 7.10 to
       7.67 dB.
   * - L3
     - S11 kept 0.48 dB of margin on the schematic, before the core's wiring.
     - serious
     - The ladder floats in settings 1 and 2 (ground switch S6, S7), and the feedback branch
       opens in settings 2 to 4 (switch S_F). The extracted core carries 90 fF on RFIN and
       102 fF on X, which joins RFIN in setting 2.
     - Row s11 on the extracted core: -8.43 dB at ss_cold, setting 2. ``make check`` prints the
       extracted capacitance of RFIN, X, D, G3, VO and the taps.
   * - L4
     - Probes of devices inside the drawn core fail on the extracted netlist.
     - minor
     - The headroom bench reads the core's Vds from nets (D is a labelled port) and Vdsat from
       the replicas in the bias block. The noise shares run in ``make noise-shares`` on the
       schematic.
     - Bench headroom on the extracted core at every corner.
   * - L5
     - A tracking current alone gave 7.34 dB with -46 mV of headroom at ss_cold_bcs.
     - serious
     - Budget in section 4. Second levers: M1 widened at the same current, C_AB doubled, RL
       longer, and a quarter of the reference resistor in rsil.
     - Section 4. Smallest margin at ss_cold_bcs 36 mV (M1, from D and its replica).
   * - L6
     - The new bias closes loops, and no bench showed them stable.
     - serious
     - Both bias loops have a phase-margin row. No cell is self-biased: the OTA tails come from
       resistors and the reference voltage is set by IREF on the pin.
     - Row bias_loops: 70.0 deg at ff_cold, the smallest of both loops in four settings at seven
       corners.

4. Budget at the slow cold corner
=================================

The budget of finding L5 is given below for ss_cold_bcs and for tt_hot_lv_bcs, where the review
of section 5 found the top gain lowest. The schematic figure is the core without wire loads
(``signoff sim --schematic``), the extraction loss is the difference to the sign-off run, and
sigma comes from its ten samples.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Item
     - ss_cold_bcs
     - tt_hot_lv_bcs
   * - Schematic top gain at 2.5 GHz
     - 7.95 dB
     - 7.74 dB
   * - 1.6 sigma of mismatch (sigma 0.20 dB, extracted)
     - 0.32 dB
     - 0.32 dB
   * - Extraction loss
     - 0.16 dB
     - 0.27 dB
   * - Left over 7 dB
     - 0.47 dB
     - 0.15 dB
   * - Smallest saturation margin
     - 36 mV (M1)
     - 47 mV

5. Review of the tracking bias
==============================

The bias change was reviewed before it was built, on prototype netlists with estimated wire
loads. The reviewer ran the benches at the sign-off corners and at crossings, with 10 to 60
mismatch samples. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 31 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, figure
   * - B1
     - The top gain is lowest hot with bcs passives, not at ss_cold_bcs: 7.60 dB at ss_hot_bcs
       and 7.39 dB at tt_hot_lv_bcs, so the budget fell below 7 dB there. The drop on RL
       follows rppd, which is low, while gm/Id falls when hot.
     - serious
     - ss_hot_bcs and tt_hot_lv_bcs are corners of the sign-off configuration. A third of the
       reference resistor is rsil (1 um x 177 um), which raises the current when hot, and RL
       is 60 um.
     - Row gain_top_2g5: 7.68 dB at ss_hot_bcs, 7.47 dB at tt_hot_lv_bcs. Budget in section 4.
   * - B2
     - Step error 1.56 dB in one of ten samples at ss_cold. The locked mismatch row runs its
       samples at tt alone.
     - serious
     - C_c grew to 15 units, so step 1 to 2 is 6.49 dB at tt and 7.00 dB at ss_cold. A row of
       the project's own runs ten samples at every corner.
     - Row step_mismatch_corners: 1.38 dB at ss_hot (sample 2), the largest of 70 samples.
   * - B3
     - Tracking-loop phase margin 35.5 deg at ff_cold, setting 2, from 4.4 pF of PMOS gates
       at PT.
     - serious
     - OTA tails of 40 kohm and 4 pF on each OTA output.
     - Row bias_loops: 70.0 deg at ff_cold; 70.6 deg at the crossing ff_cold_wcs.
   * - B4
     - The VB1 replica cascode MR3A enters triode fast and hot: -52.6 mV at ff, 1.08 V, 85 C.
     - moderate
     - None built. The low-voltage cascode leaves Vgs1 - vdss1 - vdss3 for M1 and MR3A, and a
       lower drain level would take M1's own margin at ss_cold_bcs. M1's current moves 0.3%.
     - Crossings ff_hot_lv (-40 mV) and ff_hot_wcs (-76 mV), recorded in the crossings. Row
       headroom is listed as unmet.
   * - B5
     - The bias copies are simple PMOS mirrors, where the block list names a cascode mirror.
       MP2 gives 7% less than its ratio at tt.
     - minor
     - Kept, because MP2 has under 30 mV of margin at 1.08 V. The cascode is on the NMOS side,
       where the M1 replica sits under the M3 replica. The ratio error is fixed and inside the
       step rows.
     - Rows step and step_mismatch_corners.

The reviewer found no fault in the start-up of both loops (supply ramps of 1 ns, 100 ns and
20 us at cold and hot corners, and IREF arriving 1 us after VDD), in the active-feedback loop
with the new bias (63 deg or more over 14 corners), in the IREF pin's compliance (0.31 to
0.39 V on the pin), in the ladder ground switch under the legal and the illegal codes, and in
the CPU time of a whole sign-off run.
