.. ============================================================================
.. failures.rst  design failures met while building coaxpga
.. ============================================================================

======================
coaxpga design failures
======================

Each failure below was met while the circuit was sized, first on the schematic with estimated
wire loads and later with the core drawn and extracted. Every figure comes from ngspice through
``signoff sim`` at the corner named beside it, and says whether the core was schematic or
extracted.

1. Circuit
==========

The failures of the circuit are listed in the table below, with their cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 33 33

   * - #
     - Failure
     - Cause
     - Fix
   * - 1
     - Sinks carried 9.3 mA where 6 mA was meant, and the supply drew 16.7 mA
       (operating point, tt).
     - The cascode of the reference had its gate on IREF, which left the reference at
       Vds 0.18 V. PSP gives a vdss of 0.34 to 0.40 V at the sinks' density, so the reference
       sat in triode.
     - The reference is a plain diode (4 um / 0.5 um). The gain-stage current keeps its
       low-voltage cascode through the replica stack.
   * - 2
     - Top gain was 8.8 dB at 1.5 GHz and 6.5 dB at 2.5 GHz at ff_cold (ac, tt and ff_cold).
     - The drain level D of M1 was 0.18 V against a vdss of 0.18 V, so M1 worked at the edge
       of triode.
     - The rppd under the VB3 replica sets D near 0.3 V at top gain. Top gain rose to 9.5 dB.
   * - 3
     - Step 1 to 2 read 8.05 dB and S11 in setting 2 read -8.3 dB (ac, tt).
     - M3 at the width of M1 put about 0.7 pF of Miller load on G3, so k1 fell to 0.53 and
       the divider loaded RFIN with 0.38 pF.
     - M3 is half the width of M1 (150 um), S4 is 300 um (RD near 2.2 ohm) and C_c is
       0.9 pF. Step 1 to 2 is 6.3 dB.
   * - 4
     - The transient gain at 1.5 us was 0.55 dB below the ac gain (tran, tt).
     - S_B1, a 2 um NMOS passing 0.55 V, had several kohm of on-resistance, so RFIN charged
       through the 100 pF DC block with a time constant near 0.44 us.
     - S_B1 is a transmission gate (NMOS 20 um, PMOS 60 um).
   * - 5
     - Settling after a change from setting 2 to 1 took 1.77 us at ss_cold (modes).
     - At ss_cold VDD - VB1 is below the NMOS threshold, and R_B1 of 1.5 kohm with the
       bench's 100 pF gave too slow a tail.
     - The PMOS half of S_B1 is 60 um and R_B1 is 1 kohm. Settling is 1.39 us at ss_cold.
   * - 6
     - NF at 0.3 GHz rose to 4.37 dB at tt while it was 3.7 dB at 2.5 GHz (noise).
     - The channel noise of the sink's enable switches reached the sink gate unfiltered.
     - A 2 pF cmim on the sink gate SG.
   * - 7
     - The buffer sink carried 6.9 mA for 6 mA (operating point, tt).
     - The 10 um fingers of the sink run at a lower threshold than the 4 um reference.
     - The buffer sink is 210 um and the feedback sink 50 um.
   * - 8
     - The first tracking loop held V(ST) 85 mV above the reference at ff_cold, and the
       gain-stage current ran 24% high (schematic).
     - The OTA's PMOS input pair cannot drive its output above its own tail node, while the
       PMOS it drove needed a gate near VDD - 0.42 V at 1.32 V.
     - The OTA drives an NMOS common-source device into a PMOS diode, and the copies hang
       on that diode, so the OTA output sits near one Vgs above VSS.
   * - 9
     - The reference voltage, made by mirroring IREF into an rppd, was 10% low at ss_cold_bcs
       and 15% high at ff_cold (schematic).
     - The NMOS and PMOS copies of IREF saw drain voltages that move with VDD.
     - IREF flows into the reference resistor directly, so the IREF pin is the reference
       voltage, and a second loop makes the sinks' current from it.
   * - 10
     - Top gain at 2.5 GHz had a mismatch sigma of 0.31 dB at ss_cold_bcs (schematic, ten
       samples).
     - The 4 um x 0.5 um IREF diode and its copy took 0.18 dB of it, and the single M1 replica
       0.12 dB. The kit draws the 2 nm channel-length mismatch once per instance, whatever
       its width.
     - The reference mirrors left the gain-stage path (failure 9), and the M1 replica is two
       10 um instances. Sigma fell to 0.17 dB.
   * - 11
     - The tracking loop had 36 deg of phase margin at ff_cold (schematic, bias_stab).
     - The 4.4 pF of PMOS gates on PT form a pole near 110 MHz, with the loop crossing at
       63 MHz.
     - The OTA tails are 40 kohm and each OTA output carries 4 pF. The smallest margin is
       70 deg.
   * - 12
     - MR3A, the cascode of the VB1 replica, went 50 to 70 mV into triode at ff, 85 C
       (schematic crossings).
     - V_D follows the reference voltage, which is high with wcs passives, while Vgs of M1 is
       low when fast and hot. The low-voltage cascode leaves Vgs1 - vdss1 - vdss3 for both
       devices.
     - None. M1's current moves 0.3%. The case is recorded with the crossings.
   * - 13
     - With the core extracted, S11 in setting 2 rose from -9.49 to -8.10 dB (ss_cold), NF from
       4.68 to 4.90 dB and top gain at 2.5 GHz fell from 7.41 to 7.16 dB (tt_hot_lv_bcs).
     - The extracted netlist simulates M1 finger by finger, with more gate capacitance, and the
       array's wiring adds 99 fF on RFIN and 96 fF on X, which joins RFIN in setting 2.
     - The feedback branch gets a series switch that opens in settings 2 to 4, RL grows from
       57 um to 60 um, and a larger share of rsil in the reference raises the current when
       hot. S11 is -8.43 dB and top gain 7.47 dB there.
   * - 14
     - The extracted ladder moved step 2 to 3 to 7.3 dB at ff_cold, and step 1 to 2 reached
       7.16 dB at ss_cold (extracted).
     - The tap and X wiring loads the ladder, and G3's wiring lowers k1. Step 1 to 2 also
       grows at slow corners, where S4 at a 1.08 V gate has a higher on-resistance.
     - The ladder was recounted to 9, 7, 8 and 15 units. A 450 um S4 flattened step 1 to 2
       by 0.1 dB but cost 0.15 dB of top gain, and was not kept.
   * - 15
     - The buffer's C_O as one 115 um cap_cmim failed DRC (MIM.g, at most 5625 um2 for one
       MIM).
     - The kit limits the area of a single MIM device.
     - C_O is four units of 57.5 um, drawn as a 2 x 2 array on one Metal5 plate.
   * - 16
     - A buffer follower of 320 um at 8 mA lowered the top gain at 2.5 GHz by 0.15 dB at tt
       (core and buffer extracted), although it raised it at 1.5 GHz.
     - MB's gate capacitance hangs on VO through C_AB (about 200 fF at GB with a 240 um
       follower), and VO's pole near 3.3 GHz sets the loss at 2.5 GHz.
     - MB is 180 um at 7 mA (sink 250 um): +0.20 dB at tt_hot_lv_bcs, 16.7 mW at tt.
   * - 17
     - The buffer missed its budget of -2.5 dB from VO into the load at 2.5 GHz by about
       0.6 dB on the schematic, and the match's follower missed -2.4 dB by about 1.8 dB.
     - The budgets left out the body effect and the output conductances of the followers.
     - No change to the circuit, because the top-gain and S11 rows hold with every block
       drawn. The blocks' own rows hold them to their schematic figures less what the drawing
       may take (-3.6 and -4.8 dB).
   * - 18
     - The tracking mirror in 52 um unit fingers moved MP2's saturation margin at ss_hot from
       +5.7 mV to -6.0 mV.
     - MP2 sits under VB3 with under 30 mV to spare at 1.08 V. The cause of the 12 mV was not
       traced further; the wider fingers and the 3% shorter RT are the two changes between
       the runs.
     - None; the headroom row was already open. See section 3.
   * - 19
     - With HG and ATT both low, power-down left 181 to 422 uA in the supply at the seven
       corners (schematic, mode review, finding M1).
     - SG is passed from VBN by the PMOS ENP alone in that code, and a PMOS cannot pull SG
       below |Vtp|, so the follower sink stayed on.
     - SG has its own NMOS pull-down on PD. The powerdown bench runs that code as a case of
       its own: 0.57 uA at tt.
   * - 20
     - On entering power-down the follower gates rose 0.35 to 0.48 V above VDD (GB and G2,
       schematic, finding M2).
     - VO rises about 0.4 V as the gain stage stops, and C_AB and C_AF couple the step onto
       gates that return through 20 kohm to VBF, which sits at VDD in power-down.
     - A PMOS clamp to VDD on each gate, on in power-down. At 10 um the buffer's clamp took
       0.06 dB of top gain at 2.5 GHz through VO, so it is 4 um and G2's is 1 um.
   * - 21
     - D and CB3 floated below VSS in power-down, D by 80 mV at ss_cold and CB3 by 136 to
       253 mV in setting 4 (schematic, finding M3).
     - With M1 and M3 off nothing holds D, and S_B3 is open in settings 2 to 4, so the falling
       gates left both nodes below VSS.
     - An NMOS to VSS on each, on in power-down. Both lie under 0.01 mV in the window of the
       power-down rows.
   * - 22
     - From 75 ohm the top setting's S11 was -7.65 dB at tt_hot_lv_bcs and -7.92 dB at
       ss_hot_bcs (every block extracted).
     - The input resistance rises with frequency as the loop gain falls, to 89 ohm at
       2.5 GHz hot, where about 58 ohm suits the 0.7 pF on RFIN.
     - RF from 147 ohm to 135 ohm, with RFZ lengthened so the 50 ohm value stays. A 128 ohm RF
       met S11 with -8.27 dB but took NF_z75 to 5.004 dB at tt_hot_lv_bcs, so the chosen value
       leaves both rows thin.
   * - 23
     - The redrawn buffer and match failed LVS after the clamps were made smaller (PDB on VDD
       and on PD).
     - The n-well tap kept the old clamp's height, and the PD track its old level, so both
       crossed the wires above the smaller devices.
     - The tap height and the PD track level are taken from the largest device in the group.
   * - 24
     - The drain level VD from a divider of VDD with a sink from the VBN line left the sink
       near 0 mV of margin at ss_hot and VD too high where the drop on RL is large (schematic,
       bias review R1).
     - VDD / 2 does not follow the drop on RL, and the sink had no room under a level that high.
     - VD is a divider of VO itself, 0.46 VO, opened in power-down by an NMOS switch.
   * - 25
     - The replica loop broken at DR read a return ratio of -5.5, a positive loop (bias_stab,
       schematic, tt).
     - VD follows VO, so a second path runs from VB1 through M1, VO and VD to A1's other input,
       with a gain near 2.3 against 12.7 through DR.
     - The bench breaks the replica and drain loops at the shunt gates G1 and G3H, where every
       path lies inside the loop.
   * - 26
     - The first A1 and A3 rang: 11 deg and -13 deg of phase margin at ff_cold (bias_stab,
       schematic).
     - Plain 1 pF output capacitors, 80 um tails, and the pole of RB3 and CB3 inside A3's loop.
     - 4 pF at each output, 160 um tails, MDB at 16 um, and 8 kohm in series with A3's
       capacitor for a zero. 66 to 88 deg.
   * - 27
     - Step 1 to 2 rose by 0.16 dB at ss_hot to 0.72 dB at ss_cold_bcs over the release, and
       step_3sigma reached 1.48 dB at ss_hot and 1.54 dB at ss_cold (core, match and buffer
       extracted, 30 samples).
     - The old stack pulled M1's drain low at cold corners, which hid the spread of gm1 over
       gm3, and the replica pair's channel-length draw set 57 % of the step's spread.
     - Replica at 10.26 um in four instances, M3 replica in two instances. 0.89 dB nominal and
       1.39 dB at three sigma at ss_cold with every block extracted (row step_3sigma).
   * - 28
     - With four replicas and MP2 at 20 fingers, the replica loop kept 57.9 deg and the tracking
       loop 60.6 deg at ff_cold (bias_stab, schematic).
     - The replica's gm doubled, and 18 more PMOS fingers loaded PT.
     - MP2 back at 10 fingers with narrow M3 replicas, 6 pF at G1 and 5 pF at GT. 68.4 deg.
   * - 29
     - With the M3 replica as two 5 um instances the lowest setting rose to -9.04 dB at tt
       (core, match and buffer extracted).
     - Narrow fingers carry less current per um, so VB3 and the current of settings 2 to 4
       rose by about 10 %.
     - 5.4 um a finger, -9.21 dB.
   * - 30
     - The redrawn bias failed LVS, 27 nets against 26 (layout/bias.py).
     - S_VB's own ptap had no Metal1 link to the source bus, so its source floated.
     - A bus-to-tap box.
   * - 31
     - DRC V2.a in the redrawn bias.
     - The pull-down row's DR strap landed its Via2 0.16 um from MP1's outlet via, and the cuts
       merged.
     - The pull-down row is placed clear of the outlet.
   * - 32
     - With other replica widths (tried at 8, 12 and 5 um), MR3B fell off VB3 and its DB strap
       overlapped the VB3 strap (LVS and DRC of layout/bias.py).
     - The diode link and the DB strap took MR11's finger height and fixed fractions of it.
     - Both take MR3B's own finger, and DB sits at 0.6 to 0.9 of it.
   * - 33
     - XC1 at 6 pF overlapped the tracking loop, and the tail route of A1 crossed that of the
       tracking loop (layout/bias.py).
     - Every loop was spaced by XCT's width, and RT1's end moved right of RTT's.
     - Each loop is spaced by its own capacitor, and A1's tail route passes under RTT's end.
   * - 34
     - The settling row gave no value at tt and ss_hot: the new drift check refused the change
       from setting 1 to 2, whose gain still moved 0.13 to 0.17 dB/us at the end of its 0.5 us
       run (every block extracted).
     - Setting 2's gain falls by about 0.07 dB after the change, from 4.89 dB at 0.1 us to
       4.82 dB at 0.5 us at ss_hot, well inside the 0.1 dB band. The tail was not traced to a
       node.
     - The change from 1 to 2 runs 1 us. Row settling: 1.40 us at ss_cold, set by the change
       from 2 to 1.
   * - 35
     - The core broke rule M1.e: the T3 and T2 gate wires, both 0.4 um wide, ran 6.7 um side by
       side 0.20 um apart, where the rule asks 0.22 um (layout/core.py).
     - The two wire levels were 0.6 um apart, enough for the plain Metal1 space but not for the
       wide-line space. The kit's KLayout deck, which ``signoff run`` uses, reported no M1.e
       error on that layout, in deep and in flat mode.
     - The levels are 0.65 um apart, 0.25 um of space. A one-off scan of the wide-line spaces
       M1.e and Mn.e over the merged metals of every drawn cell found no other pair.

2. Bench and tool traps
=======================

The traps below were met in the benches, each with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 33 33

   * - #
     - Failure
     - Cause
     - Fix
   * - 1
     - The 290 K port resistor read 317 K in .noise at 27 C.
     - This ngspice reads an instance temp on a plain resistor as a rise over the circuit
       temperature.
     - The port resistor is noiseless, and the noise factor is 1 + inoise^2 / (4 k 290 K 50 ohm).
   * - 2
     - The power deck failed on {vdd} inside .control.
     - Parameters are not expanded in control statements.
     - The deck averages v(vdd) i(vdd) as a vector.
   * - 3
     - The headroom deck read empty device parameters.
     - In a foreach loop, $device[vds] selects a list element of the variable.
     - The deck builds the parameter path as a string, "@n.xdut.{$device}[vds]".
   * - 4
     - The bias loop bench chose the wrong probe for each loop.
     - In a control block, ``if $loop eq reference`` compares with a vector named reference.
     - The loop runs over numbers and sets the names from them.
   * - 5
     - The headroom bench found no node xcore.xstage.d on the extracted core.
     - The extracted netlist is flat, and the net is named xstage_d there.
     - D is a port of the core, labelled in the layout, so the bench reads v(xdut.d).
   * - 6
     - The core's own step row ran its samples at tt alone.
     - A row with samples runs them at tt unless it names its corners.
     - The row names tt, ss_hot and ff_cold.
   * - 7
     - The first table over corners kept the figures of the last corner alone.
     - ``signoff sim`` empties its output folder on every call, and the loop called it once a
       bench and corner.
     - ``make`` and ``make crossings`` call it once with every bench and corner, into a folder
       of their own.

   * - 8
     - The fit deck found one frequency in ``ac lin 2 0.3g 2.5g``.
     - This ngspice gives a single point for a linear sweep of two points.
     - The fit runs one sweep of 11 points from 0.3 to 2.5 GHz (1.5 GHz is not among them) and
       takes its ends for the gain and pole, and all 11 points for the noise.
   * - 9
     - The fit deck found no plot noise1 after the second ``noise``.
     - Every AC and noise run adds plots, so the spectrum plot of a later setting has another
       number.
     - ``setplot previous`` after each ``noise`` selects its spectrum.
   * - 10
     - The planted fault of the model bench was not counted as caught: at tt_hot_lv_bcs the fit
       stopped with "the two third-order products disagree in sign".
     - With M1 at 60% of its current the two products are small, and memory in the circuit
       turns them apart by more than 90 degrees.
     - The cubic term takes its size from both products and its sign from their sum, which a
       pytest case with turned products holds.
   * - 11
     - The first model fault tried (the two replica switches under VB3 swapped) cut the gain of
       every setting by 20 dB, and the second (S4 replica at 2 um) left the top setting rising
       with frequency at ss_hot, where one pole cannot be fitted.
     - Both faults break the amplifier rather than move a step, so the fit stops with an error
       and signoff does not count the row as failed.
     - The planted fault is the PMOS copy for the M1 replica pasted from the tracking PMOS,
       which lowers step 1 to 2 by 2.6 to 2.8 dB at tt, ss_hot and ff_cold and keeps one pole.
   * - 12
     - ``signoff run --only faults`` removed the sign-off run that the datasheet is drawn from.
     - Every ``signoff run`` empties build/signoff/NAME first, with --only too.
     - ``make datasheet`` is run after a whole ``make check``.
   * - 13
     - A trial buffer with 25 um sink fingers gave -64 dB of gain in ``signoff sim``.
     - The layout script had drawn the new fingers into a short, and ``signoff sim`` does not
       run LVS before it simulates the extraction.
     - A changed layout is checked with ``signoff run signoff/BLOCK.toml`` before its figures
       are believed. The sink kept 10 um fingers.
   * - 14
     - ``make budget`` stopped after its first stage.
     - ``signoff sim`` exits non-zero when a row is missed, and the budget's corners miss
       rows that hold at tt only.
     - The target stops only on a run that printed no result.
   * - 15
     - Every resistor body of the extracted blocks sits on a floating net of its own, tied off
       by a 1e15 ohm resistor (27.6 fF for RL in the core).
     - Magic extracts the body region apart from both terminals. The kit's rsil and rppd
       models carry their own body capacitance (postsim=0), so it is counted once, in the
       model.
     - None needed. The floating nets load nothing.
   * - 16
     - The headroom bench at tt gave no figure in one sign-off run ("no level read for
       xdut.pt in setting 3") and a figure in the run before, on nearly the same circuit.
     - ngspice writes its gmin-stepping notes to stderr unbuffered, and the command benches
       sent both streams into one log, so a note split a printed level.
     - The command benches keep the two streams apart and write stdout, then stderr, to the
       log.

3. Rows still missed
====================

The saturation margin of the headroom bench (at least 100 mV, a row of the project's own) is
still missed. The attempts are listed in the table below. Attempts 1 to 3 were made on the first
circuit's schematic, attempt 4 on the tracking bias with the core extracted, and attempts 5 to 7
on the saturated bias of the design review (section 10), the last with every block extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Attempt
     - Result
   * - 1
     - Drain level D of M1 raised from 0.18 V to 0.3 V by the rppd under the VB3 replica.
     - M1 from 32 mV to 99 mV at tt. The replica stack then shares Vgs1 - vdss1 - vdss3
       (0.17 V at tt) between its two devices, 88 mV and 75 mV.
   * - 2
     - PMOS mirror widened from 22 um to 67 um and then to 134 um a branch.
     - VB3 source from 55 mV to 111 mV at tt. It stays in triode at ss_hot (-37 mV) and
       ss_cold (-16 mV), where VB3 sits near 0.92 V under a 1.08 V supply.
   * - 3
     - Sinks and their reference moved from L = 1 um to L = 0.5 um.
     - Buffer sink at ss_hot from 4 mV to 86 mV or more. M3 keeps 54 mV at ss_hot, where VO
       falls to 0.52 V.
   * - 4
     - Gain-stage current that tracks rsil, PMOS copies 13 um a finger in weak inversion, and the
       drain level D set by an rsil resistor from the tracked current.
     - Every margin is positive at the seven corners, the smallest 5.7 mV at ss_hot with the
       core alone drawn and -6.0 mV (MP2) with every block drawn. At ff, 85 C the VB1 replica
       cascode MR3A reaches -40 mV (1.08 V) and -76 mV (1.32 V, wcs).
   * - 5
     - Drain-level loops with VD from a divider of VDD and a sink from the VBN line
       (schematic).
     - The sink kept almost no margin at ss_hot, and VD sat too high where the drop on RL is
       large (bias review R1).
   * - 6
     - VD at 0.46 VO, the M1 replica at 1/18 in two instances (schematic).
     - 54 mV at ss_hot, where the replica, M1 and M3 keep 52 to 60 mV, and 77 mV at ss_hot_bcs
       (buffer sink). 100 mV or more at the other five corners, 69.8 mV or more at the crossings.
   * - 7
     - Attempt 6 with four replica instances at 10.26 um and two M3 replicas, centred for step 1
       to 2 (every block extracted).
     - 59.9 mV at ss_hot (the replica in settings 2 to 4, then M3 at 64 mV and the buffer sink
       at 70 mV), 77.3 mV at ss_hot_bcs (buffer sink), 92.6 mV at tt_hot_lv_bcs (the replica in
       settings 2 to 4). 100 mV or more at tt, ff_cold, ss_cold and ss_cold_bcs, 60.5 mV or more
       at the crossings. Row drain_levels holds D and DR within 5.0 mV of VD.

The best figure is 59.9 mV at ss_hot, from ``signoff sim`` of the headroom bench with every block
extracted. Every device of the bias now keeps its margin at four of the seven corners, and no
device is in triode at any corner or crossing. What remains is the gain stage's own stack: at
ss_hot the drop on RL leaves about 137 mV for M1 and M3 together (72 and 64 mV), and VD, which
follows VO, leaves the M1 replica 60 mV in settings 2 to 4, where the lower settings draw a
little more current than the top one. A 100 mV margin at ss_hot needs a change of the gain stage
(less drop on RL, which costs top gain, or a wider M3, which costs S11) or of the buffer's sink.

S11 from 75 ohm in the attenuating settings
-------------------------------------------

S11 of at most -8 dB from a 75 ohm source is missed in settings 2 to 4, in every view. The
shunt match (R_M and S_M, near 46.5 ohm) is left bare against the capacitance on RFIN, which
is 1.04, 0.90 and 0.80 pF in settings 2 to 4 at tt with the core and buffer extracted and
the other blocks schematic (ac, v(rfin) column). From 75 ohm at 2.5 GHz, no shunt resistor
gives -8 dB against more than about 0.80 pF. The attempts are listed in the table below,
each from ``signoff sim`` with the ac bench at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Attempt
     - Result
   * - 1
     - Shunt resistor R_M changed from 40 ohm to 27.5 ohm and to 65 ohm (core extracted).
     - S11 in setting 2 reads -5.90 and -6.26 dB against -6.38 dB with 40 ohm. The 46.5 ohm
       shunt already sits at the best value for 75 ohm (75 ohm over sqrt(1 + (R w C)^2)),
       so the mode has no switch of its own in the shunt.
   * - 2
     - The bias switch S_B1 moved behind R_B1, away from RFIN, and S_F halved to 30 um
       (every block schematic).
     - 28 fF less in setting 2. S11 in setting 2 from -7.42 to -7.54 dB, setting 3 from
       -7.96 to -8.09 dB, setting 4 from -8.62 to -8.75 dB.
   * - 3
     - Bound: attempt 2 with the open feedback branch (C_F) removed as well, which leaves the
       attenuator, M1 and the shunt on RFIN (every block schematic).
     - 0.78 pF in setting 2 and S11 of -7.67 dB there, before any wiring. Extraction adds
       0.20 to 0.27 pF on RFIN, so setting 2 stays near -6.6 dB drawn.

Setting 2 keeps X and the Miller load of M3 through C_c on RFIN (0.35 pF of its 0.84 pF on
the schematic), and M1's gate adds 0.32 pF in every setting. Both carry the function of the
amplifier, and an inductor-less match cannot tune them out, so the row stays pending with
its best figure. The top setting, where the active feedback sets a resistive input, meets
-8 dB from 75 ohm and has its own row.
