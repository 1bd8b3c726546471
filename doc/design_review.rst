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
from the sign-off runs of the release with the core alone drawn, with the core extracted from its
layout, unless the schematic is named. In sections 6 to 8 they come from ``signoff sim`` and
``signoff run`` on the present circuit with every block extracted, unless another view is named,
in section 9 from the sign-off run of ``make check`` of the release with the modes, and in
sections 10 and 11 from ``signoff sim`` and ``signoff run`` on the saturated bias with every
block extracted, unless the schematic is named.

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

6. Review of the release with the core drawn
============================================

The release with the core drawn, the model and the datasheet was read as netlists, layout,
benches and sign-off logs, and run again at cases that CI does not run. The plans for drawing
the other blocks and for the two modes of a G.hn receiver were read against it. The findings are
listed in the table below. Those of the 75 ohm mode, power-down and the model's low-frequency
term (E5, E6, D1, D2, D5) were closed by that work, with the runs of section 9.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 31 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, figure
   * - E1
     - Step error under another mismatch draw: at ss_hot step 1 to 2 was 6.90 dB at 1.5 GHz and
       the step error 1.22 dB. Thirty samples of another draw gave a sigma of 0.127 dB and mean
       plus three sigma of 1.60 dB.
     - serious
     - C_c from 15 to 17 units (k1 up about 4%): step 1 to 2 is 6.18 dB at tt and 6.63 dB at
       ss_hot. A row of the project's own, step_3sigma, judges mean plus three sigma of 30
       samples at ss_hot and ss_cold. Budget in section 7. Two other levers were tried and not
       kept: S4 doubled (RD halved) cost 0.3 dB of top gain at 2.5 GHz through D's
       capacitance, and a larger copy for VB3 (MP2) pushed MP2 27 mV further into triode.
     - Row step_3sigma: 1.29 dB at ss_hot, 1.21 dB at ss_cold.
   * - E2
     - The cost of CI: 174 CPU-minutes with the core alone drawn, 97% of it in tran, modes,
       model, twotone and the model's planted fault.
     - serious
     - The long benches rebuilt for speed, each shown equal to its old deck (README, section 4).
       The model's step row and its fault moved to the short bench model_steps. The tracking
       mirror set moved to 52 um unit fingers (28 fingers instead of 113) and the fixed set to
       24 um.
     - .ci/run on a clean clone, CPU time in the README.
   * - E3
     - Margins that drawing the rest would take: S11 0.43 dB, NF 0.15 dB, top gain under
       mismatch 0.10 dB, settling 0.09 us.
     - moderate
     - Match, buffer, reference and bias drawn; the buffer's follower narrowed to 180 um at
       7 mA to unload VO (finding C1). Budgets in section 7.
     - Rows s11 (-8.28 dB), nf (4.88 dB), gain_top_2g5_mismatch (7.14 dB), settling (1.43 us).
   * - E4
     - The documents gave 36 ladder units where layout/core.py drew 39.
     - minor
     - Every count and area in the documents is the print of a script or a run, named beside
       it. The ladder now holds 41 units (9, 7, 8 and 17).
     - ``make layout`` prints the ladder and each block's size.
   * - E5
     - The model reads the top setting's fall below 0.7 GHz as gain (0.42 dB from 0.7 to
       0.3 GHz at tt, 0.24 dB of it from the output high-pass).
     - moderate
     - Traced on the schematic at tt by shorting one capacitor at a time: beyond the output
       high-pass (0.19 dB), the fall comes from the port's 100 pF DC block in series with the
       input capacitance that C_F sets through the loop (0.34 dB with the block shorted, 0.26 dB
       with C_F shorted, the two together 0.34 dB). The G3 bypass, C_AF, R_G2 and C_AB carry
       under 0.03 dB each. The model gained a shelf, a zero and a pole fitted per setting and
       port (datasheet, section 9).
     - Row model_agree: 0.004 dB at ff_cold, 0.001 dB at tt.
   * - E6
     - A 75 ohm port gives S11 of -6.2 dB in setting 2 at tt.
     - moderate
     - Z75 opens a second feedback resistor at top gain. Settings 2 to 4 stay open (D1).
     - Rows s11_z75_top (-8.05 dB at tt_hot_lv_bcs) and s11_z75 (-5.96 dB at ff_cold,
       pending).
   * - D1
     - From 75 ohm no shunt resistor reaches -8 dB in settings 2 to 4 against about 1.05 pF on
       RFIN.
     - serious
     - The budget of section 9.1, and three recorded attempts (design failures, section 3).
       The row stays pending with its best figure.
     - Ac bench, figures rfin1_pf to rfin4_pf; row s11_z75.
   * - D2
     - A power-down current read from the bench's supply includes the fixture's 100 uA.
     - serious
     - The powerdown bench reads the block's own VDD pin through a 0 V source, with a source
       that takes the fixture's 100 uA back from IREF, and a second case leaves it on.
     - Rows pd_current_typ (0.57 uA at tt), pd_current (2.25 uA at tt_hot_lv_bcs); with the
       reference on, 100.3 uA in the VSS pin and IREF at 0.35 V at tt.
   * - D3
     - The PMOS mirror sets to be interdigitated spanned two cells, and merging the cells
       would hide SR and ST, where the bias loops are broken.
     - serious
     - PDR and PDT moved into the bias. Reference and bias are two leaf cells drawn by
       layout/bias.py, with PR and PT as ports between them.
     - signoff/bias.toml: both cells DRC-clean and matched. Row bias_loops: 68.1 deg at
       ff_cold.
   * - D4
     - model_agree and npr both read the bench named model, so a split saves only the fault's
       run, and the modes bench needs its tone throughout.
     - serious
     - model keeps its name and whole fit; model_steps carries model_step and the fault. The
       modes bench runs its two changes from their own operating points at 0.3 GHz. The
       extracted cost was measured once the buffer was drawn (214 s a corner at tt) and at
       the end.
     - Fault m1_copy_from_tracking_pmos caught by model_step (2.98 dB at ff_cold).
   * - D5
     - The modes add long runs at every corner.
     - serious
     - The cubic is fitted in setting 4 at 50 ohm alone, the 75 ohm IIP3 runs at ss_hot and
       ss_cold, the wake-up at three corners; the 75 ohm AC, noise and loop cases run in the
       ac, noise and stab benches.
     - README, section 4: each added run's CPU time.

The minor points were kept as follows. .ci/run counts one verdict for every configuration in
signoff/. Each drawn block's own row reads nets only. M2, S_F and S_M keep their fingers. The
patch of the model's fault was made again on the new bias, and the circuit fault moved to the
top level (match_hg_on_t1), because a slip inside a drawn block fails LVS first.

7. Budgets of the thin rows
===========================

The step error at the corners where step 1 to 2 is largest is budgeted below from the sign-off
run of ``make check``. The nominal error is the largest step error over the band without
mismatch, and the three-sigma part is the row's own statistic less the mean of its samples.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Nominal step error
     - Mean plus three sigma
     - Three sigma
     - Margin to 1.5 dB
   * - ss_hot
     - 0.90 dB (step 1 to 2, 0.85 GHz)
     - 1.29 dB
     - 0.36 dB
     - 0.21 dB
   * - ss_cold
     - 0.76 dB
     - 1.21 dB
     - 0.39 dB
     - 0.29 dB
   * - ff_cold
     - 1.02 dB (step 2 to 3, 0.3 GHz)
     - 1.04 dB over ten samples
     - 0.01 dB
     - 0.46 dB

The other four rows were run by ``make budget`` with the blocks extracted one at a time. Top
gain and NF are at tt_hot_lv_bcs, S11 and settling at ss_cold, where each is worst. The first
line is every block schematic, with the wires between the blocks; the last is every block
extracted, the view of the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 14 14 16

   * - Blocks extracted
     - Top gain, 2.5 GHz
     - Lowest of ten samples
     - NF
     - S11
     - Settling
   * - none
     - 8.31 dB
     - 7.87 dB
     - 4.55 dB
     - -10.29 dB
     - 1.43 us
   * - core
     - 8.06 dB
     - 7.80 dB
     - 4.79 dB
     - -8.67 dB
     - 1.43 us
   * - core, buffer
     - 7.54 dB
     - 7.28 dB
     - 4.81 dB
     - -8.73 dB
     - 1.43 us
   * - core, buffer, match
     - 7.42 dB
     - 7.27 dB
     - 4.88 dB
     - -8.28 dB
     - 1.43 us
   * - every block
     - 7.43 dB
     - 7.14 dB
     - 4.88 dB
     - -8.28 dB
     - 1.43 us
   * - margin
     - 0.43 dB
     - 0.14 dB
     - 0.12 dB
     - 0.28 dB
     - 0.07 us

The core's extraction takes 1.6 dB of S11 and the match's another 0.45 dB, and the buffer's
takes 0.5 dB of top gain at 2.5 GHz through the load on VO. The mismatch spread of the top gain
grows once reference and bias are drawn, because every extracted finger of a mirror draws its
own mismatch. Settling is set by R_B1 and the bench's 100 pF and does not move with the drawing.
Every margin is positive, and none was left to a block not yet drawn.

8. Review of the plan for the drawn blocks
==========================================

The changed plan (step re-centring, finger counts of reference and bias, floorplan and wire
loads, the cuts of CI's cost) was reviewed before the new blocks were finished, by a reviewer
who had only the specification, the architecture and the plan, and who ran the design on a
snapshot with the core and then the buffer extracted. The findings are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 31 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, figure
   * - C1
     - Top gain at 2.5 GHz under mismatch fails once the buffer is drawn: at tt_hot_lv_bcs the
       nominal fell from 7.50 to 7.36 dB, and with wire loads that fit the drawn core (VO 18 fF,
       RFIN 10 fF) one of ten samples reached 6.97 dB.
     - serious
     - The buffer's follower loads VO through C_AB. It was narrowed from 240 um to 180 um and
       its current raised from 6 to 7 mA (sink 250 um), for +0.20 dB at tt_hot_lv_bcs and
       16.7 mW at tt. A follower of 320 um at 8 mA lost 0.14 dB instead.
     - Row gain_top_2g5_mismatch: 7.14 dB, the lowest of ten samples, every block extracted.
   * - C2
     - The floorplan's wire lengths do not fit the drawn core: RFIN and VO leave the core at
       its transistor end, so a match on the far side needs 100 to 150 um more of each.
     - moderate
     - The match sits at the core's transistor end, and the loads come from the floorplan in
       the README (RFIN 85 um, VO 135 um).
     - Sign-off run with those loads: S11 -8.28 dB at ss_cold.
   * - C3
     - A tone held off saves no steps while the maximum step stays 20 ps, and the modes tone at
       0.3 GHz saves none at a 40 ps maximum step.
     - moderate
     - tran takes steps up to 1 ns before the tone and trtol=1 under it; modes takes 200 ps
       steps.
     - README, section 4: tran 138 s to 16 s and modes 182 s to 63 s at tt, each figure equal
       to the old deck's.
   * - C4
     - The plan gave no CI total, and its cuts as written would leave about 180 CPU-minutes.
     - serious
     - Each bench's time is measured over its corners from the run folders, and the whole of
       CI on a clean clone.
     - README, section 4.
   * - C5
     - Settling keeps 0.08 us at ss_cold, and the allowed change of a rebuilt deck (0.03 us)
       would take 40% of it.
     - minor
     - The modes deck was kept only because it gives the old figure within 0.01 us at ss_cold
       (1.41 against 1.42 us).
     - Row settling: 1.43 us at ss_cold.
   * - C6
     - The mismatch share of step 1 to 2 is over the architecture's 0.3 dB at three sigma:
       sigma 0.135 to 0.151 dB at ss_hot over four seeds and 0.174 dB at ss_cold.
     - minor
     - None built. The total row holds with 0.21 dB, and larger replicas would cost bias
       current and the replicas' own headroom at 1.08 V.
     - Row step_3sigma: 1.29 dB at ss_hot.

The reviewer found E1 closed by the plan (mean plus three sigma 1.29 to 1.36 dB at ss_hot over
four seeds and 1.31 dB at ss_cold), NF held with the buffer drawn (4.85 dB at tt_hot_lv_bcs),
and the drawn buffer leaving S11 as it was.

9. Review of the modes
======================

The plan for the 75 ohm mode and power-down was reviewed before the new devices were drawn, by
a reviewer who had only the specification, the architecture, the mode plan and a snapshot of
its netlists and benches, and who ran every case on the schematic. The budget of RFIN's
capacitance that the plan was built on is given first.

9.1 Capacitance on RFIN
-----------------------

The capacitance on RFIN in each setting was read from the port current over v(rfin) at
2.5 GHz at tt (ac bench, figures rfin1_pf to rfin4_pf), and the share of each part in settings
2 to 4 by removing it from a schematic copy, one part at a time, on the circuit as it stood
before the devices of the modes were added (``signoff sim`` at tt). The last line comes from the
sign-off run of ``make check`` with every block extracted. The table below gives the shares.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Part
     - Setting 2
     - Setting 3
     - Setting 4
   * - M1's gate, cut off
     - 0.32 pF
     - 0.32 pF
     - 0.32 pF
   * - X and C_c into the Miller load of M3 at G3, through S1 (M3's gate 0.24 pF of it)
     - 0.35 pF
     - 0.02 pF
     - 0.02 pF
   * - Ladder units on the selected tap
     - 0.07 pF
     - 0.33 pF
     - 0.23 pF
   * - Bias switch S_B1
     - 0.04 pF
     - 0.04 pF
     - 0.04 pF
   * - Open feedback branch (C_F, S_F)
     - 0.04 pF
     - 0.04 pF
     - 0.04 pF
   * - Rest of the schematic
     - 0.02 pF
     - 0.02 pF
     - 0.02 pF
   * - Schematic, total
     - 0.84 pF
     - 0.77 pF
     - 0.67 pF
   * - Extracted wiring (RFIN, X and G3 in the core, RFIN in the match)
     - 0.27 pF
     - 0.21 pF
     - 0.20 pF
   * - Every block extracted, with the modes' devices
     - 1.10 pF
     - 0.97 pF
     - 0.87 pF

From a source of R_S, a shunt resistor against a capacitance C gives at best
|S11|^2 = (g - 1) / (g + 1) with g = sqrt(1 + (R_S w C)^2), at a resistance of R_S / g. At
2.5 GHz, -8 dB from 75 ohm needs C of 0.80 pF or less, and -8 dB from 50 ohm needs 1.20 pF or
less. The parts that carry the attenuating settings (M1's gate, the tap through S1, the
ladder) hold 0.74 pF in setting 2 before any wire is drawn, so no circuit of this architecture
without an inductor reaches -8 dB from 75 ohm in setting 2. The 75 ohm S11 row of settings 2 to
4 therefore stays open with its best figure (design failures, section 3), and the top setting,
where the active feedback gives a resistive input, has a row of its own.

9.2 Findings of the mode review
-------------------------------

The reviewer ran every case on the schematic, on copies of the netlists and benches, and
defined one corner of its own for a hot fast case (ff, 1.32 V, 85 C). The findings are listed in
the table below, with the runs of the sign-off run of ``make check`` (every block extracted)
that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 31 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, figure
   * - M1
     - With HG and ATT both low, power-down left 181 to 422 uA in the supply: SG sat at
       0.37 V, passed from VBN by the PMOS ENP alone, and the follower sink stayed on.
     - fault
     - An NMOS pulls SG to VSS in power-down (design failures, failure 19).
     - Powerdown bench, case pd_code0: 0.57 uA at tt; rows pd_current_typ and pd_current read
       the largest of the four cases.
   * - M2
     - Entering power-down, the follower gates GB and G2 rose 0.35 to 0.48 V above VDD,
       because VO steps up as the gain stage stops and the rows looked only at 2.5 to 3 us.
     - fault
     - PMOS clamps to VDD on GB (4 um) and G2 (1 um), on in power-down (failure 20). The
       bench also prints the largest excursion from 25 ns after the edge (peak_max_mv).
     - Largest excursion after the edge 0.25 to 0.37 V over the corners. In a schematic run at
       tt the largest lay on the floating plates of the attenuator (CB3 and the C_c units) as
       the gates fall, with GB and G2 under 0.1 V above VDD. No row judges it.
   * - M3
     - CB3 sat 136 to 253 mV below VSS in power-down in setting 4, X dipped 0.21 to 0.26 V at
       the edge, and D sat 83 mV below VSS at ss_cold.
     - risk
     - NMOS pull-downs on D and CB3, on in power-down (failure 21). The bench runs setting 4
       and the code with every gain pin low besides the top setting. The dips at the edge
       stay, below the forward drop of a junction.
     - Row pd_rails: 0.63 mV at ss_hot, the largest over the four cases.
   * - M4
     - A longer R_M (1.9 um) improved the 75 ohm S11 of settings 2 to 4 by 0.2 to 0.4 dB on the
       schematic.
     - remark
     - None. With every block extracted the capacitance is higher and the best shunt lower,
       and 27.5 ohm and 65 ohm both lost against 40 ohm (design failures, section 3,
       attempt 1).
     - Row s11_z75 stays pending.
   * - M5
     - Setting 2 misses -8 dB from 75 ohm at every corner even on the schematic.
     - risk
     - The row stays pending with its best figure and three attempts; only the lead may add
       out_of_reach.
     - Row s11_z75: -5.96 dB at ff_cold.
   * - M6
     - With IREF left on in power-down, its 100 uA flows into the VSS pin through R_REF.
     - remark
     - None in the circuit. The pin table says that the reference must turn off with PD.
     - Powerdown bench, case pd_refon: 100.3 uA in the VSS pin, IREF at 0.35 V, at tt.
   * - M7
     - The wake-up grows with the off-chip DC block, which PD empties through R_B1 (8.25 us
       with 1 nF against 1.08 us with 100 pF, at tt).
     - remark
     - None. The datasheet gives the wake-up for the bench's 100 pF and states the
       dependence.
     - Row wakeup: 1.66 us at ss_cold.
   * - M8
     - The largest power-down current lies at a fast hot corner that no sign-off corner holds
       (7.7 uA at ff, 1.32 V, 85 C, on the schematic).
     - remark
     - The powerdown bench is among the benches of ``make crossings``, whose ff_hot_lv and
       ff_hot_wcs corners are fast and hot. It was not run there for this release.
     - Row pd_current: 2.25 uA at tt_hot_lv_bcs.

The reviewer also ran, and found within the rows: the wake-up at the seven corners (0.89 to
1.67 us), settings 2 and 4 waking in 0.56 to 0.63 us, the reference current arriving 1 us after
PD falls, Z75 changed in each setting (0.01 dB and 2 ns), and the phase margins of both modes.
It did not run extracted netlists, mismatch, the model, headroom or a supply ramp with PD high.

10. Saturated bias
==================

The saturation-margin row (headroom) had been open since the tracking bias. In that bias the M1
replica sat under a cascode (MR3A) whose gate was VB3, so the two shared Vgs1, and VB3 was fed by
a PMOS copy (MP2) from VDD. Neither could keep 100 mV over its Vdsat at 1.08 V whatever their
sizes. This section gives the budget that led to the change, the circuit as built, the findings
of its review and the runs that cover them.

10.1 Stack budgets
------------------

The levels below come from the headroom bench (``signoff sim``, setting 1, every block
extracted) on the bias before the change. D_opt is the drain level that gives M1 and M3 equal
margins, (VO + vdss1 - vdss3) / 2, and the last column is that equal margin.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 12 12

   * - Corner
     - VDD (V)
     - VO (V)
     - D (V)
     - VB1 (V)
     - vdss1 (V)
     - vdss3 (V)
     - D_opt (V)
     - Margin (mV)
   * - ss_hot
     - 1.08
     - 0.541
     - 0.273
     - 0.548
     - 0.173
     - 0.212
     - 0.251
     - 78
   * - ff_hot_lv
     - 1.08
     - 0.585
     - 0.269
     - 0.440
     - 0.185
     - 0.221
     - 0.274
     - 90
   * - tt_hot_lv_bcs
     - 1.08
     - 0.646
     - 0.244
     - 0.500
     - 0.184
     - 0.216
     - 0.307
     - 123
   * - ss_cold
     - 1.08
     - 0.614
     - 0.237
     - 0.616
     - 0.154
     - 0.193
     - 0.288
     - 134
   * - tt
     - 1.20
     - 0.742
     - 0.256
     - 0.536
     - 0.170
     - 0.203
     - 0.354
     - 185


At ss_hot the gain stage alone leaves 0.156 V for the margins of M1 and M3 together, because
the drop on RL is 0.539 V there. The headroom row can therefore reach about 78 mV at ss_hot and
not 100 mV, whatever the bias does, unless the gain stage itself changes (its current, RL or the
width of M3, each of which costs top gain or S11). The bias can still give its own devices
their margin and put D near D_opt at every corner. The old bias failed in two places for a
structural reason:

- MR3A, the M1 replica's cascode, had Vgs1 - D - vdss3 of room. At ff_hot_lv that is
  0.440 - 0.269 - 0.221 = -50 mV, and no D that leaves M1 its own margin helps.
- VB3 at top gain is D + Vgs3, 0.93 V at ss_hot with 1.08 V of supply. A PMOS copy needs its
  Vdsat (0.15 V) plus 100 mV, so VB3 would have to stay under 0.83 V.

10.2 Circuit
------------

A drain level VD sets the level of D. The M1 replica's drain and the gain stage's D are each
held at VD by a loop, so no cascode stands in the replica stack, and VB3 at top gain comes from
a resistor with a shunt, which needs no saturation. The devices are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Function
   * - R_VT, R_VB, S_VB, C_VD
     - VD = 0.46 VO, a divider of rppd from the gain stage's own output (53 kohm in all), opened
       in power-down by S_VB, with 2 pF against the RF on VO. D then sits in the middle of the
       stack at every corner, because the drop on RL moves with the corner.
   * - MR11 to MR14, MP1
     - The M1 replica, four separate instances of 10.26 um (1/8.8 of M1), carrying MP1's 500 uA
       tracking current at the drain DR.
   * - MDB, MSH, MP1B
     - VB1 on a diode fed by a 300 uA tracking copy, trimmed by the shunt MSH. MP1B's current
       also charges the port's DC block at a change to the top setting.
   * - A1 (reference)
     - Compares DR with VD and drives G1, the gate of MSH, so that the replica carries MP1's
       current with its drain at VD. 6 pF at G1 sets the dominant pole.
   * - R3, S_RA, S_RP, MH
     - VB3 at top gain: 2 kohm from VDD through two PMOS switches that open when ATT or PD is
       high, and the shunt MH from VB3 to VSS.
   * - A3 (reference)
     - Compares D (through 10 kohm) with VD and drives G3H, the gate of MH. 4 pF in series with
       8 kohm sets the dominant pole and a zero.
   * - MP2, S_2A, S_2H
     - 300 uA tracking copy, steered into VB3 in settings 2 to 4 and into VSS at top gain, so
       PT sees no step at a change of setting.
   * - MR3B, MR3C, S_4R
     - VB3 in settings 2 to 4, an M3 replica in two instances of 5.4 um over an S4 replica.

MR3A, R_D, D_H and the old shunt switch are gone. A1 and A3 are placed in the reference block
beside the two reference loops, with the same PMOS-input amplifier (resistor tail switched off in
power-down, NMOS mirror load, MIM capacitor at the output), so both loops open at block ports
where the bias_stab bench breaks them.

10.3 Tracking and matching
--------------------------

At top gain M1 carries 8.8 times MP1's current, with M1 and its replica at the same drain level
to within the offsets of A1 and A3 (2.9 and 2.7 mV sigma at ss_cold). In settings 2 to 4 the
current is set through MP2, the M3 and S4 replicas and VB3. The step from setting 1 to 2 still
compares two current paths, each a PMOS copy of PT into a replica.

The share that each path takes of the step's spread was found from the 30 samples of the
step_3sigma row at ss_cold, with the sign-off seeds, the reference and bias schematic and the
other blocks extracted. A copy of the bias with zero-volt sources in series with MP1 and MP2,
and of the ac bench with an operating point printed in settings 1 and 2, gave each sample's
currents, with the gain-stage current taken from the drop on RL. Step 1 to 2 at 1.5 GHz was then
fitted on the logarithms of three current ratios. The shares are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Current ratio
     - Sigma
     - Step 1 to 2 per unit of its logarithm
     - Share of the variance
   * - M1's current over MP1's (M1 against its replica, and the offsets of A1 and A3)
     - 2.53 %
     - +4.54 dB
     - 60 %
   * - M3's current in setting 2 over MP2's (M3 against the M3 and S4 replicas)
     - 2.79 %
     - -2.73 dB
     - 26 %
   * - MP1's current over MP2's (the two PMOS copies of PT)
     - 0.32 %
     - +4.85 dB
     - 1 %
   * - Rest of the fit (gain-stage gm and the attenuator at equal currents)
     -
     -
     - 2 %

The remaining 11 % are the cross terms of the three ratios, which are not quite independent
on 30 draws. The spread of step 1 to 2 is 0.148 dB on these samples, its mean 6.88 dB. The run
was made with the replica at 10.2 um, before its final trim to 10.26 um, which moves the step
by 0.04 dB and leaves the spread as it is. The offsets of A1 and A3 move D and DR by 2.9 and
2.7 mV (sigma) and take under 2 % of the first ratio's variance, so nearly all of it is the
match of M1 and its four replicas.

The M1 replica's channel-length draw, which the kit makes once per instance (sigma of 4.9 % of
current for one 10.4 um instance against 4.3 % for a single 20.8 um instance of two fingers, from
a deck of 150 instances each at ss and -20 C, run outside the project), sets most of the spread. The replica is therefore four instances, and the M3 replica
two, which took the sigma of step 1 to 2 from 0.180 dB (two and one instances) to 0.148 dB, each
on the sign-off seeds. More instances cost 125 uA each at M1's density.

10.4 Start-up and changes
-------------------------

- Start-up: with A1's output low, MSH is off and VB1 rises on MDB, so the replica pulls DR down
  and A1 turns MSH on. With A3's output low, MH is off and R3 lifts VB3, so D rises above VD
  and A3 turns MH on. Neither loop has a second operating point with its amplifier's tail on.
- Setting 2 to 1: R3 connects, MP2 is steered to VSS, and A3 takes D from about 10 mV to VD.
  VB1 does not move, and the port's DC block charges through R_B1 as before.
- Setting 1 to 2: R3 opens, MP2 is steered into VB3, and the M3 and S4 replicas set VB3. A3
  sees D far below VD and turns MH off.
- Z75 changes only the match and leaves the bias as it is.
- Power-down: the amplifier tails and the VD divider open, the shunt gates, VB1, VB3 and DR are
  pulled to VSS, and R3 opens.

10.5 Findings of the bias review
--------------------------------

The plan of this section, before it was built, was reviewed by a reviewer who had only the
specification, the architecture and the plan. It built prototype netlists and ran the benches
on the schematic at the sign-off corners and crossings. Its findings are listed in the table
below, with the run that covers each. Figures are from ``signoff sim`` on the built circuit with
every block extracted unless the schematic is named.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 31 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, figure
   * - R1
     - The planned VD divider from VDD with a sink from the VBN line left the sink without
       margin at ss_hot and put VD too high where the drop on RL is large.
     - serious
     - VD is a divider of VO, which carries the drop on RL itself (design failures, failure 24).
     - Row drain_levels: 5.0 mV at its worst corner.
   * - R2
     - At cold corners VB3 at top gain leaves R3 and its switches little room under VDD if D
       sits at D_opt.
     - moderate
     - VD at 0.46 VO, a little under half, and a row on the drain levels.
     - VB3 1.045 V at ss_cold_bcs (schematic); row drain_levels.
   * - R3
     - The expected 78 mV at ss_hot does not hold, because M1 and its replica now sit at the
       same level and VO falls further.
     - serious
     - None in the bias. The headroom row stays pending with its best figure (design failures,
       section 3).
     - Row headroom: 59.9 mV at ss_hot.
   * - R4
     - Step 1 to 2 grows when M1's drain is held in saturation at cold corners.
     - serious
     - Replica at 10.26 um and four instances, M3 replica at 5.4 um in two instances
       (failures 27 and 29).
     - Rows step and step_3sigma: 1.04 dB and 1.39 dB.
   * - R5
     - A3's loop passes RB3 and CB3 and had too little phase margin with a plain capacitor.
     - serious
     - 8 kohm in series with A3's 4 pF, a zero near the pole of RB3 and CB3 (failure 26).
     - Row bias_loops, drain loop: 72.3 deg at its worst corner.
   * - R6
     - VD from VDD does not track the drop on RL over corners.
     - serious
     - Divider of VO (as R1).
     - Row drain_levels.
   * - R7
     - Switching MP2 off and on at a change of setting stepped PT and slowed the change from
       setting 1 to 2.
     - moderate
     - MP2 is steered between VB3 and VSS (S_2A, S_2H) and never stops.
     - Row settling: 1.40 us at its worst corner.
   * - R8
     - A1 with a small capacitor rang at ff_cold.
     - serious
     - 4 pF and then 6 pF at G1 once the replica had four instances (failures 26 and 28).
     - Row bias_loops, replica loop: 73.1 deg at its worst corner.
   * - R9
     - The drain loop has no loop in settings 2 to 4, where S4 holds D, and a bench that reads
       it there reads a meaningless margin.
     - remark
     - None. The bench prints 180 deg there, and the row's smallest margin comes from the other
       loops and settings.
     - bias_stab bench, pm_setting2_drain_deg = 180.
   * - R10
     - The offsets of A1 and A3 and the shunt's size move D and DR apart from VD.
     - moderate
     - MH at 12 um and l = 0.5 um.
     - Row drain_levels: D and DR within 5.0 mV of VD.

10.6 Loops and rows
-------------------

The bias_stab bench breaks the replica and drain loops at the shunt gates G1 and G3H, where every
path through VO and VD lies inside the loop, and the reference and tracking loops at SR and ST as
before. Its row holds all four loops over the four settings. The headroom row's list follows the
circuit: MP1B, MDB, MSH and the four replicas carry current always, MH at top gain, and MR3B and
MR3C in settings 2 to 4. As for the reference loops, the amplifiers' own devices are not on the
list. The drain_levels row holds the distance of DR (every setting) and of D (top setting) from
VD at 20 mV, and the planted fault reference_inputs_swapped, which swaps VD and DR at the top
level, is caught by it.

11. Findings of the review of the drawn amplifier
=================================================

The review of the release with every block drawn raised seven findings (K1 to K7) and the
review of the plan for the margins five (P1 to P5). Those that this release closes are listed
in the table below with their runs. K2, K5, K6, P1, P2 and P5 concern the margins of S11, the
settling with a larger DC block and the spread of the top gain, and are left to the margins
work.

.. list-table::
   :header-rows: 1
   :widths: 8 38 54

   * - Id
     - Finding
     - Fix and run
   * - K1, P4
     - The reference current was the bench's ideal 100 uA, and a command bench could not
       take another value from a row's ``at``.
     - The fixture's iref is a parameter, and the command benches set it from signoff's
       environment after the fixture (a test runs the headroom bench at 90 and 110 uA and sees
       its figure move). Rows at 95 and 105 uA for the top gain, NF, lowest setting and S11, and
       for the 75 ohm mode's S11 and NF at the top setting. ``make iref-range`` gives every row at
       90 to 110 uA: the 50 ohm mode holds from 95 to 105 uA, the 75 ohm mode from about 98 uA,
       so its two rows at 95 uA are open (datasheet, section 4.1).
   * - K3
     - The step error at three sigma was 1.29 to 1.42 dB on three draws, near the 1.5 dB limit.
     - Section 10.3 gives the share of each current path. Four M1 replicas and two M3
       replicas. Row step_3sigma: 1.39 dB at ss_cold on the sign-off seeds, 1.2 dB not reached,
       because the nominal step error at ss_cold (0.89 dB) is set by the spread of step 1 to 2
       over corners, which the top gain and the lowest setting bound from both sides.
   * - K4, P3
     - Bias devices in triode (MP2 at -6.0 mV at ss_hot, MR3A at -78 mV fast and hot).
     - The saturated bias of section 10, reviewed before it was built (R1 to R10). No device is
       in triode at any corner or crossing. The headroom row stays open at 59.9 mV (ss_hot),
       where the gain stage's own stack sets it.
   * - K7
     - The settling measure took the final gain without checking that it had stopped moving.
     - The measure refuses a run whose gain would still move by more than a quarter of the
       0.1 dB band after its final window, from the slopes of the window's two halves, with tests
       on a tail that has settled and one that has not. The change from setting 1 to 2 then
       proved too short (0.03 to 0.04 dB still to come at tt and ss_hot) and now runs 1 us.
       Row settling: 1.40 us at ss_cold.
