Design review
=============

The plan of hourglass-receiver was reviewed before design work, and a second review of the plan followed the first cut.
Each finding below was worked through from the plan's numbers and then checked on the bench that the last column names. Figures in the table are from the schematic, from the whole ``make test`` run of 2026-12-19 on commit 7264530 unless the text names a design run.
Severity is *blocking* (a row of the specification cannot be met), *erodes* (a row loses margin) or *risk* (a figure would be misread).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - While A is held and B tracks, A's floating gate follows the pair's common source, and A and B see different hold loads, so injection leaves a systematic offset larger than a bit.
     - blocking
     - Superseded by S1. The pair now runs all the time, so A and B have the same hold load at their hold instants, and a 1 pF capacitor on the common source slows it, so a held gate follows it only a little while the other side tracks. Cascodes on the pair drains keep the latch's precharge kick and the Miller charge off the held gates, and the dummies sit in their own well on VDD and switch with the samplers' own edge.
     - ``offset`` bench without mismatch at all five corners: figures ``offset_mv`` and ``transfer``, held by the rows ``offset_systematic`` and ``transfer``; then ``errors_tt``.
   * - R2
     - Six of ten samplers tracked at once with their pair gates on the node, so the input capacitance reached about 400 fF.
     - blocking
     - Samplers in one n-well tied to the node, tracking time constants near 130 ps, re-track at (k + 3.5)T. The pair gates are 2 um2, so a tracking sampler adds under 20 fF.
     - ``link`` bench prints ``cin_ff`` (I T / dv over the lone bits) at every corner.
   * - R3
     - Offset sigma from the kit's matching constants is 4.5 to 5 mV with an lvt pair.
     - blocking
     - Pair and StrongArm inputs in nfet_01v8. The pair is 2 um2 rather than 6 um2, because S1 and R4 leave no room for a larger gate; the offset is carried by the ``offset_sigma`` row.
     - ``offset_sigma`` with 30 samples at tt, and the split by device group at tt with one group's mismatch at a time (pair 5.5 mV, dummies 4.7 mV, samplers 2.9 mV, latch cross-coupled nfets 1.7 mV, the rest under 1 mV each).
   * - R4
     - At re-track each side exchanged about 31 fF with the node, a step of 0.3 to 0.5 of a bit after a 5-bit run.
     - erodes
     - Small pair gate, pair drains cascoded, samplers with the hold node on a shared middle drain. C_x is the hold capacitance, about 18 fF per side, which is over the 11 fF budget: the fifth bit of a 5-bit run moves the node by 0.68 to 0.81 of a lone bit on the link bench over the corners.
     - ``link`` bench prints ``dv_lone_mv`` and ``dv_run_b3_mv`` to ``dv_run_b5_mv``.
   * - R5
     - Power-down leaves Co at 0 V, and charging only VG at PRE leaves the node railed for about 10 us.
     - blocking
     - PRE drives the Rz-Co node from four copies of the sink, fed with 16 x IREF only during PRE, which slews Co within the preset.
     - ``wake`` bench from a power-down operating point prints ``vc_start_mv``, ``vc_vrep_mv`` at the end of PRE and ``wake_ns``.
   * - R6
     - The planned OTA input device had an f_T a tenth of the crossover, and the placement rule gave under 50 degrees.
     - blocking
     - nfet_01v8_lvt pair and pfet mirror in weak inversion, divider k = 1/3, Rf 750 kOhm so the node pole sits near 1 MHz, zero near f_c / 5.
     - ``servo`` bench (Tian probe at VG, real sink) at all five corners. The link bench with a 2 uA step of average photocurrent at ff_cold is listed in signoff/pending.
   * - R7
     - The sequencer's flops clock at 250 MHz in power-down.
     - blocking for the delivered macro
     - hg_seq gates its own clock with an OR gate that PH0 meets first; the enable is taken from pd asynchronously.
     - In the RTL now; the bench cases and the pd bench with the synthesised sequencer are listed in signoff/pending.
   * - R8
     - The power-down state had no unique DC solution, and an ideal IREF source had no path.
     - risk
     - IREF from a PMOS mirror on its own bench supply, SR latches forced to D = 0 while LEN is low, current read from a transient, and a run whose operating point fell back to a transient one fails.
     - ``pd`` bench prints ``v_iref``, ``d_max_mv``, ``op_proper`` and ``ipd_ua`` at ff_hot.
   * - R9
     - CI needed 330 to 400 CPU-minutes.
     - risk
     - Benches on the smallest circuit that shows each figure, 20 ps steps on the channel benches, no shared results.
     - The CPU time of each bench is recorded in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - With both samples taken on a cut-off pair, the gate capacitance grows when the tail turns on, and the held difference reaches the pair at a transfer of about 0.4.
     - blocking
     - Confirmed: 0.46 with the switched tail, and the gates' common mode fell until the tail left saturation. The tail switch was removed and the pair is biased all the time, so the hold and decision capacitances are equal. Transfer is now about 0.85, short of the 0.9 target.
     - Row ``transfer`` on the ``offset`` bench at all five corners.
   * - S2
     - The re-track step opposes the last bit of a 5-bit run with 6 C_x / C_in, plus servo wander, which pushes the BER swing over 18 uA.
     - blocking
     - The model is not built yet. The rule is in its entry in signoff/pending, and the link bench already prints the node step of bits 3 to 5 of each 5-bit run.
     - ``dv_run_b5_mv`` on the ``link`` bench now; ``swing_ber`` once the model exists.
   * - S3
     - The pd bench has no sequencer, while PH0 still reaches it in power-down, so a clock buffer ahead of the gate would pass unseen.
     - erodes
     - PH0 meets an OR gate first in hg_seq. The routed sequencer is not built yet, so the pd bench with it is an entry in signoff/pending.
     - ``pd`` bench with the routed hg_seq, once the flow exists.
   * - S4
     - D0 to D4 change at (k + 2)T and hold for 5T, so no single PH0 edge captures one frame.
     - risk
     - Each D_k is read at the falling edge of its own latch clock PH[k + 2], which at the slow corners leaves little setup time (S16). The datasheet's Timing section gives it.
     - ``link`` and ``wake`` benches read each bit at that edge with a level test and no setup time.
   * - S5
     - Mean plus three sigma of offset magnitudes is about 2.6 sigma of offset.
     - erodes
     - The model is not built yet. The rule (each sample's swing from its signed offset for the polarity that the systematic offset makes worse) is in its entry in signoff/pending.
     - ``swing_ber`` once the model exists.

Review of the first cut
-----------------------

The first cut was reviewed case by case from its own runs, and the planned change of the segment that followed was reviewed before it was built from the specification, this document, the segment's timing and the change with its budget alone (T11 to T16). Figures are from the schematic, from design runs with ``signoff sim`` at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - T1
     - At ss_hot the last zero of the five-zero run reached the latch with 4.9 mV, while a lone bit reached it with 38.7 mV; its held gate difference was 0.29 of its node step. Other balanced patterns gave 2.9 to 3.6 mV, always on the last zero of a run.
     - blocking
     - Two causes were found (design notes, run-end bits). The light's edges sat 0.23 to 0.34 ns before the measured hold instants, so each bit shared its window with the next one; the link bench now moves the light to the instant at which GA of segment 0 crosses half supply, and the wake bench, which can run only one transient, to the middle of the corners' delays. The re-track charge is cut from about six bits of history to about four by re-tracking both samplers when PHA falls. The gain from node to latch input at 0.9 V and 1.1 V of node is within 4 to 7% of its value at 1.0 V at ss_hot, so the tail's headroom is not a cause. With the segment as built the smallest latch-input difference is 29.8 to 47.7 mV over the five corners and 32.2 to 48.9 mV at ten crossed corners, against a lone bit's 74 to 101 mV.
     - ``link`` prints ``dvlatch_one_mv``, ``dvlatch_zero_mv`` and ``transfer_worst`` at every corner; row ``latch_margin`` (11 mV, three sigmas of the latch's own offset and noise); ``range`` bench and row ``gain_range`` at ss_cold and ss_hot.
   * - T2
     - The node's mean over the second pass spread from 0.938 to 1.082 V over 10 mismatch samples at ss_hot, because the OTA's 1 um2 input pair and mirror, multiplied by 1/k = 3, set the node's DC point.
     - blocking
     - The OTA's pair is nfet_01v8 1.6/1, whose matching slope is 3.4 against 5.5 mV um, and its mirror pfet_01v8 1.5/3 in moderate inversion. A divider of k = 1/2 with Co at 9 pF was tried and gave 11.2 mV of node sigma at ss_hot, but the preset then left the node running away at ss_cold in the wake bench, so k is 1/3 with Rz 40 kOhm and Co 5.4 pF (design notes). The row's figure is in the README.
     - Row ``node_dc`` on ``link.vin_dev_mv``: every mismatch sample within 50 mV of VREF at ss_cold and ss_hot.
   * - T3
     - The offset sigma of one segment was 8.3 mV against 4 mV (pair 5.5, dummies 4.7, samplers 2.9, latch 1.7).
     - blocking
     - Samplers (3.0/0.15) and dummies (1.5/0.15) in pfet_01v8, whose threshold slope is less than half that of the lvt device, re-track when PHA falls, a 4 um2 pair and a 68 uA tail: 3.24 mV over 30 samples at tt (schematic). errors_mismatch is still missed in 3 of 20 samples; four attempts are recorded in the design notes.
     - ``offset_sigma`` (30 samples at tt) and ``errors_mismatch`` (10 samples at ss_cold and ss_hot).
   * - T4
     - The servo bench loaded the node with 350 fF for the segments, against a measured C_in of 264 to 269 fF, so its crossover was 2.7 to 4.0 MHz instead of 4.7 to 7.1 MHz and its phase margin read high.
     - erodes
     - The segments' stand-in is the measured C_in less the photodiode and less what hg_node and hg_filter put on the node (one parameter with its reason). The crossover is 3.3 to 4.6 MHz with 60.5 to 73.4 degrees. The step of average photocurrent is run by ``make servo-step``; its recorded figures are from the 9 pF loop and are listed in signoff/pending.
     - ``servo`` at all five corners; the step of average photocurrent by ``make servo-step`` at ff_cold and ss_hot.
   * - T5
     - The offset bisection searched within 32 mV each way and printed the bound's neighbour for an offset beyond it.
     - risk
     - The bench first checks that the two bounds give opposite decisions, and prints no figure when they do not, so the row fails.
     - ``offset`` bench; a run with the bound set to 4 mV printed no ``offset_mv``, and the row was reported as not measured.
   * - T6
     - link_post.py refused a pattern without a five-bit run and decided nothing.
     - risk
     - Errors and latch margins are decided for any DC-balanced pattern with cyclic runs of at most five bits; the figures that need a run or a lone bit are printed only where the pattern has them, and an unbalanced pattern or a longer run fails.
     - tests/test_link_post.py, with patterns without a five-bit run and without a lone bit.
   * - T7
     - wake_ns was 638.5 ns at every corner because the first correct bit with dvalid high came with dvalid itself; the data was correct from 236 ns at ss_hot.
     - risk
     - The bench prints ``data_ns``, from the release to the first bit of the correct stretch that lasts to the end of the run. It read 236.1 ns at four corners and 304.1 ns at ss_cold with the first-cut segment, so VALID_CYCLE is 100 (dvalid 398 ns after the release, 94 ns after the latest data time), and the run stops 40 bits after dvalid, at 484 ns.
     - ``wake`` prints ``data_ns`` and ``wake_ns`` at every corner.
   * - T8
     - pd falling at 20 ns and rising at 25 ns, with PH0 low, in the second cycle after a release: the clock gate made an edge that PH0 never made, the pdb, hold and pre flop loaded pdb = 1, and with PH0 stopped pdb stayed high for as long as pd was high.
     - blocking
     - pd and reset set every output to the power-down state asynchronously. The clock gate's stop signal is a flop that only a rising edge of the gated clock can set, while PH0 is high, and a release clears it at once, so the gate makes no edge that PH0 did not make. The RTL comment says so.
     - ``seq_tb`` (benches/seq_tb.sv against a behavioural model): pd rising in every cycle of a wake with PH0 running and with PH0 stopped, a release with PH0 stopped, pd pulses shorter than a cycle, reset pulses and a runt first edge; the earlier RTL fails it.
   * - T9
     - The samplers' n-well on VIN had no junction to the substrate in the schematic, about 5 to 7 fF per segment.
     - erodes
     - Each segment carries the kit's substrate to n-well diode on VIN, area 12 um2 and edge 14 um for a well about 3.5 by 3.4 um around both samplers and a tap; C_in rose from 268 to 301 fF at tt. The core's own configuration leaves the diode out of the layout-versus-schematic reference, because the drawn well will replace it. Since every segment is drawn, the well is 0.18 um round the samplers' diffusion, and hg_rx carries the diode's sidewall (17 um of edge) for each segment, which Magic's extraction lacks.
     - ``link`` prints ``cin_ff``.
   * - T10
     - The last clean run took 19.5 to 27.5 minutes on 8 cores, of which the wake bench took 69 to 104 CPU-minutes.
     - risk
     - The wake bench stops 40 bits after dvalid, which rises at cycle 100, instead of running to 1100 ns. The README's CPU-time table is renewed from the whole run. With every segment extracted and three passes on the link bench, the run at de4f26a took 170 CPU-minutes and 29.6 minutes on 8 cores.
     - README, CPU time of each bench.
   * - T11
     - The reviewed segment (samplers 1.5/0.15, dummies in the samplers' well) gave 5.54 mV over 30 samples at tt, not the 5.05 mV of the budget, which came from another variant; no segment with a 2 um2 pair can reach 4 mV.
     - blocking
     - Confirmed. The dummies went back to their own well on VDD, the samplers to 3.0/0.15 and the pair to 8/0.5: 3.24 mV.
     - ``offset_sigma``, 30 samples at tt.
   * - T12
     - Link bench at ss_hot, 5 mismatch samples: sample 5 made 2 errors, and samples 2 and 3 kept 3.9 and 4.2 mV; the worst bit's margin of 9.3 mV is under three sigmas of offset, so the BER swing cannot reach 18 uA.
     - blocking
     - The light's alignment (T13) raised the worst bit from 0.41 to about 0.45 to 0.64 of a lone bit; with the segment as built 3 of 20 samples still make errors, and the row stays in signoff/pending. The swing is judged once the model exists.
     - ``errors_mismatch``; ``swing_ber`` with the model.
   * - T13
     - The light's edges sat 0.2 ns into the bit while GA crosses half supply 0.44 ns in at ss_cold; 150 ps of delay raised the smallest latch input at ss_hot from 15.2 to 21.6 mV, and 150 ps of lead made an error.
     - erodes
     - Confirmed. The link bench measures the hold delay of segment 0 and moves the light there; a sweep of -150 to +200 ps around it shows the best phase within 50 ps of that instant.
     - ``link`` prints ``hold_delay_ps``, ``hold_ps`` and ``latch_ps``; the sweep is in the design notes.
   * - T14
     - pfet_01v8 1.5/0.15 samplers have an on-resistance of 14.4 to 19.4 kOhm at ss_cold, a tracking time constant of 230 to 310 ps against 100 to 150 ps.
     - risk
     - Samplers 3.0/0.15 in four fingers with 1.5/0.15 dummies. The gain at 0.9 V of node still falls by 22 % at ss_cold, against the project's 10 % (row ``gain_range`` in signoff/pending).
     - ``range`` bench at ss_cold and ss_hot.
   * - T15
     - The transfer fell to 0.78 to 0.83 and the systematic offset missed 1 mV at ss_cold and ff_hot.
     - erodes
     - The dummies' own well on VDD raised the transfer to 0.80 to 0.87; the systematic offset is +2.1 mV at the slow corners. Both rows stay in signoff/pending.
     - ``offset`` at the five corners and ``make crossed``.
   * - T16
     - The link bench read the node at fixed instants 0.2 ns into the bit, which straddle the hold edges' steps, so its node-step figures misstated the run-end loss.
     - risk
     - link_post.py takes the hold and latch instants from the measured crossings of GA and LCK, and the run-end loss is judged on the held gate difference and the latch input.
     - tests/test_link_post.py, measured delays in both orders.

Review of the wake acquisition
------------------------------

The review of the drawn channel found that the channel woke correctly only near I_nom, because the preset copied I_nom into the sink, and that the servo bench loaded the node with the lone-bit C_in (W6 and W7). The change that acquires the photocurrent on waking was reviewed before it was built, from the specification, this document, the wake timing and the change with its budget alone (W1 to W5). Figures are from design runs with ``signoff sim`` at the corner named, with every segment extracted and the other blocks as schematics, unless the text names another run; the acquire bench has the servo's blocks alone, with the segments as a capacitor.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - W1
     - The planned acquisition gate (nfet_01v8 1/0.5 and pfet_01v8 2/0.5) has 377 to 493 kOhm at 0.85 V and 1.2 to 1.5 MOhm at 0.9 V at ss_cold and at fs, 1.62 V, 0 C. The gate then cuts C_in off from Co, the acquisition rings with a damping factor near 0.2, VIN reaches 1.52 V at 60 uA, and after 160 ns the sink is still 0.55 to 0.66 uA off. The preset of 40 ns leaves VC 61 to 75 mV short, so the acquisition starts up to 38 uA off.
     - erodes
     - The gate is nfet_01v8_lvt 1/0.15 with pfet_01v8_lvt 2/0.35, at most 11.2 kOhm from 0.7 to 1.0 V at the five corners and at ss_rclow_cold, sf_cold, fs_cold and ff_lv_hot (.op). The replica that fed the preset followed a bias that the five segments' tails load, and it had reached only 0.09 V when the acquisition started (design notes), so the preset now drives VC from VREF. VREF lies above V_GS at any light, and the acquisition starts by discharging Co through the sink. The node's highest point while the sink acquires is 1016 mV, at ss_hot and 60 uA.
     - ``make acquire-sweep`` (doc/acquire_sweep.md); rows ``wake_high`` and ``wake_high_lead`` at 1.5 of I_nom at ss_cold.
   * - W2
     - The residual was held against g_ms I_tail Rz = 3.1 uA at 40 uA and tt, which is 1.6 to 2.4 uA at 20 uA. The node's error decays only with Rz Co. The drain and filter terms share a sign and leave +0.76 uA at ff_hot and 20 uA, with the node 74 mV low at dvalid.
     - erodes
     - A gate in hg_filter cuts Rf off the node while the sink acquires, which removes the filter term. The wake and acquire benches print the node's mean over the pass before dvalid. The data-valid count follows the data time with a stated lead of at least 40 ns. Over eight phases of the pattern the sink's error at the release is -0.91 to +1.47 uA, and the node's mean at dvalid is -102 to +23 mV. At ff_hot and 20 uA, in the worst phase, the whole channel gives -114 mV against the acquire bench's -102 mV, with the data right 166.9 ns before dvalid.
     - Rows ``wake_lead`` (five corners), ``wake_low`` and ``wake_low_lead`` (0.5 of I_nom at ff_hot, worst phase); ``make acquire-sweep``.
   * - W3
     - The ripple term assumed a running disparity of one run. A DC-balanced pattern with runs of five and a running sum of 14 bits gives -2.4 to +3.3 uA at ff_cold and 60 uA. Because 64 cycles are eight pattern periods, the wake bench always ends the acquisition at the same phase.
     - erodes
     - The specification bounds the runs but not the running sum. The acquisition's end is swept over the eight phases of the reference pattern, whose running sum spans 5 bits (an 8b/10b code spans 6), and the CI row at 0.5 of I_nom runs the phase that left the node lowest at ff_hot. A pattern whose running sum spans 14 bits is not covered: the ripple term grows with the running sum, no run was made with one, and the datasheet says so.
     - ``make acquire-sweep``; row ``wake_low_lead``.
   * - W4
     - The OTA's term was written as g_ms g_ota V_os Rz = 0.18 uA. During the acquisition the OTA's current flows through Rz and the gate into the node, so the sink already carries it, and the error is g_ota V_os. With 8.1 mV (three sigmas of the 1.6/1 pair) it is 0.027 uA.
     - risk
     - The budget in the design notes carries g_ota V_os.
     - Row ``wake_lead_mismatch`` (five samples at ss_cold) holds the OTA's mismatch together with the rest. No run isolates the term.
   * - W5
     - The added runs cost about 70 CPU-minutes on top of 180, and the 0.75 and 1.25 of I_nom at ss_cold miss the cases where the terms peak (0.5 of I_nom at ff_hot and ff_cold, 1.5 of I_nom at ss_cold).
     - blocking (CI's budget)
     - The preset and the acquisition no longer wait for the bias, so the acquisition ends at cycle 50 instead of cycle 66, and dvalid stays at cycle 100 (design notes, data-valid count in mismatch). CI keeps the wake bench at the five corners, at 0.5 of I_nom at ff_hot, at 1.5 of I_nom at ss_cold and with five mismatch samples at ss_cold. The range at the five corners and the mismatch samples at ss_hot are in ``make wake-sweep``, the phases in ``make acquire-sweep``.
     - CPU time of each bench in the README, from the whole run: 93.5 CPU-minutes and 14.3 minutes on 8 cores at 69b42a4, of which the twelve wake runs took 35.9 minutes.
   * - W6
     - The servo bench loaded the node with the lone-bit C_in (387 fF), while the loop sees 331 to 343 fF. With 330.8 fF, the crossed corner ff_rchigh_cold gave 49.7 degrees at 6.03 MHz.
     - erodes
     - Rz is 33 kOhm (res_high_po 0.69/70) instead of 40 kOhm, which gave 55.4 degrees at ff_rchigh_cold with 330.8 fF. The step bench, rerun on the extracted segments, finds 400.3 and 414.0 fF at the loop's frequencies, and the servo bench now takes 400.3 fF. The five corners then read 65.8 to 74.1 degrees and the ten crossed corners 59.0 degrees or more (ff_rchigh_cold).
     - ``servo`` at the five corners; ``make crossed``; ``make servo-step`` on the extracted segments (doc/servo_step.md).
   * - W7
     - The wake failed at 0.75 and 1.25 of I_nom at tt and ss_cold, dvalid rose 4 ns before the data at 0.875, and 3 of 5 mismatch samples at ss_cold found no correct stretch.
     - blocking (a real link's wake)
     - The sink acquires the photocurrent on waking (W1 to W5). From 0.5 to 1.5 of I_nom at the five corners the data is right from the first bits after the latch clocks start, 165.3 to 167.7 ns before dvalid, and in five mismatch samples each at ss_cold and ss_hot at least 59.7 ns before it.
     - Rows ``wake_ns``, ``wake_lead``, ``wake_lead_mismatch``, ``wake_low``, ``wake_low_lead``, ``wake_high``, ``wake_high_lead``; ``make wake-sweep`` (doc/wake_sweep.md).

Review of the stored offset
---------------------------

The change that stores the pair's offset in every frame on a correction pair was reviewed before it was built, from the specification, this document, the frame's timing and the change with its budget alone (S1 to S11). Its findings changed the switch, the currents and the latch clock (design notes, attempt 5), and the segment so changed was drawn and simulated extracted, where it failed (S1). The segment of attempt 4 stays. S12 to S15 are the review of the landed channel that came with the change, S16 is a fault of the datasheet and S17 one of the latch instant. Figures are from design runs with ``signoff sim`` on one segment or the channel at the corner named, schematic unless the row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - The stored correction remembers the previous decision. The latch's decision and precharge kicks on the pair outputs have not settled when the switches open, and the gates are released 5 to 8 mV apart after a one and after a zero. The offset after a one less the offset after a zero is +4.4 mV at tt and +6.7 mV at ss_hot, against -2.8 and -2.5 mV for today's segment, and at ss_cold it builds over several frames to +5.3 mV after four ones.
     - blocking
     - The precharge moved to (k + 3.5)T (LCK = LEN and PHL and PHB), 1.5 bits before the release, with the switch of S2. On the schematic the difference was then -2.75, +0.25 and +0.75 mV at tt, ss_cold and ss_hot after four forced decisions. Extracted, the pair outputs do not settle from the decision's kick within the 2 ns that both samplers track at ss_cold, the gates were released with a difference spread by 7.7 mV (sigma over the frames) on the pattern, and the link bench's smallest latch-input difference was 0.49 mV (38.7 mV for today's segment) with 6 of 10 mismatch samples failing. An equalizer, a wider switch and a later storage window, tried on edited copies of the extracted netlists, gave at most 15.1 mV. Not fixed: the change was not kept.
     - History deck (fifth frame bisected after four forced ones and four forced zeros) at tt, ss_cold and ss_hot; link bench at ss_cold and ss_hot, extracted, with 10 mismatch samples each.
   * - S2
     - The pfet_01v8 2/0.15 storage switch is in subthreshold at ss_cold: |V_th| is 1.00 V with its well on VDD against 0.87 V at its terminals, so it conducts 0.65 uS on average over the window, and the loop takes about 100 ns where the window is 2 ns.
     - blocking
     - pfet_01v8_lvt 2/0.35, 7.3 kOhm at 1.0 V at ss_cold and 7.0 kOhm at ss_hot (.op).
     - Probe deck of the switches' resistance at the pair outputs' level at four corners.
   * - S3
     - At ff the precharge's common-mode jump reaches the closed switches 0.33 ns before the release, so the gates are released up to 304 mV high and the correction pair then works in triode.
     - fault
     - The precharge comes 1.5 bits before the release (S1).
     - Superseded by S1, whose extracted runs failed first; the ff corners of the changed segment were not run on the link bench.
   * - S4
     - The correction tail of 20 uA through the loads takes the pair outputs' common mode 0.17 V lower, and the cascodes leave saturation at ss_hot (V_DS 0.142 V against V_DSAT 0.134 V).
     - erodes
     - The pair's tail fell to 56 uA and the correction tail to 12 uA, so the loads carry 68 uA as before: the outputs sit at 1.01 V at ss_hot and 1.03 V at ss_cold, as today's.
     - .op of one sampling block at four corners; the core bench of hg_core at tt, ss_cold and ff_hot (extracted, SIGNOFF PASS).
   * - S5
     - With the lower common mode the latch takes 1.47 ns from LCK to D for 0.1 mV at ss_cold, against 0.93 ns today.
     - erodes
     - As S4; the common mode is today's.
     - Core bench of hg_core at ss_cold; the earlier form with 20 uA failed it with one wrong decision (extracted).
   * - S6
     - The offset bench starts from an operating point with the switches closed and measures one branch of the history, so the offset rows pass while the branches lie 4 to 7 mV apart.
     - risk
     - A history deck with four forced decisions of either sign before the bisected frame, at the corners of S1.
     - As S1. The deck went with the change and is not in the project.
   * - S7
     - The budget took V_sys as 2.2 mV for the stored segment and 3.3 mV for today's, left the pair's term undivided by the transfer and used a residue of 0.25 where the runs give 0.34 at ss_hot; like for like the planned figure is 31.1 uA, and with the worse branch of S1 37.3 uA against 39.4 uA today.
     - erodes
     - The budget in the design notes gives the planned and the measured figures side by side; the measured residue is 0.50 to 0.55.
     - Offset bench with a 5 mV source in series with one pair gate, at tt and ss_cold; the offset split (make offset-split).
   * - S8
     - In power-down the correction gates sit at VDD and the tail node floats; the correction settles within 1 % 154 ns after the release at ss_cold, and the first decision after LEN moves by -1.3 to +0.75 mV.
     - no fault
     - None needed.
     - Review's own runs at ss_cold and ff_hot; the wake rows were not run on the changed segment.
   * - S9
     - The switch is off 56 ps before the A sampler at ff_cold, the least over the five corners.
     - risk
     - None; the release comes two inverters after PHA rises and GA four.
     - Review's run at the five corners; crossed corners not run.
   * - S10
     - The A and B holds move the held correction by -0.3 to -1.0 mV and +0.2 to +1.3 mV, the same in every frame.
     - no fault
     - None needed.
     - Review's runs at the five corners.
   * - S11
     - The stored segment makes each transient about 12 % longer, and a history check of both branches with a preamble would make the offset bench about five times longer.
     - risk (CI's budget)
     - A history bench of its own at one run a corner, about a minute each.
     - Not built, since the change was not kept.
   * - S12
     - The offset bench and the model's core deck stepped the node from 4.55 to 4.65 ns, which at ss_cold and ss_hot falls on the A hold of the second frame (GA crosses half supply at 4.59 ns); held, HA followed 0.175 of the step.
     - risk
     - The offset and range benches measure GA's and GB's crossings, step midway between them and read at the latch instant (S17). The core deck, whose step sets the model's gain, steps 0.2 ns after A's crossing: stepped midway, the model's lone bit fell 22 % short of the transistors at ss_cold. How the figures moved is in the design notes.
     - ``offset`` and ``range`` at tt, ss_cold and ss_hot; ``agree`` at the five corners.
   * - S13
     - Poly resistors were said to make no noise in .noise, so the pair's noise would leave out its loads and the sink's term Rz's noise on VG.
     - erodes
     - Not so on the models that signoff loads: a res_high_po 0.69/30 on 10 fF gives 608 uV against 643 uV for a linear 14.7 kOhm, because the resistor is drawn as linear elements there; the kit's own ngspice library has the noiseless form. The sink's term now comes from .noise of the node deck, which carries VG's noise through Rz, Co, the filter and the OTA, weighted as the difference of two samples a bit apart.
     - Probe deck at tt; tests/test_model.py (white current on a capacitor, white voltage, garbled spectra); ``model`` bench prints ``noise_sink_uv``.
   * - S14
     - Each mismatch sample was judged on the nominal core's polarity, so a sample at -4.7 mV read 3.3 uA where its zeros need about 19 uA.
     - risk
     - Each sample's swing is the larger of its two polarities' swings.
     - tests/test_model.py, offsets of both signs with the ones' and the zeros' worst bits unequal, bits in both orders; ``model`` bench.
   * - S15
     - Stale text: the sequencer's comment on the data time at ss_cold, the wake light at 0.27 ns in the design notes, and the range bench's gain read at 5.68 ns.
     - risk
     - The sequencer's RTL at 79de783 no longer carries the comment (read); the design notes give 0.375 ns; the range bench reads at the measured latch instant.
     - Reading of rtl/hg_seq.sv and doc/design_notes.md; ``range`` at ss_cold.
   * - S16
     - The datasheet gave D_k 2.5T of margin at the falling edge of PH[k + 2], but D_k changes late in that phase at slow corners.
     - risk
     - Margin withdrawn, load given.
     - None; the benches read D without setup time.
   * - S17
     - Channel and model read the latch input at LCK's half-supply crossing in 20 ps steps, on the kickback; resolved, the model missed 13 % at ff.
     - blocking
     - Latch instant before the tail conducts, 10 ps steps.
     - ``model_agreement``, ``agree_step``.
