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
     - Each D_k is captured on the falling edge of its own latch clock PH[k + 2], at (k + 4.5)T, which is 2.5T from either change. The datasheet's port table gives it.
     - ``link`` and ``wake`` benches decide each bit at that edge.
   * - S5
     - Mean plus three sigma of offset magnitudes is about 2.6 sigma of offset.
     - erodes
     - The model is not built yet. The rule (each sample's swing from its signed offset for the polarity that the systematic offset makes worse) is in its entry in signoff/pending.
     - ``swing_ber`` once the model exists.

Review of the first cut
-----------------------

The first cut was reviewed case by case from its own runs, and the planned change of the segment that followed was reviewed before it was built by a reviewer who had only the specification, this document, the segment's timing and the change with its budget (T11 to T16). Figures are from the schematic, from design runs with ``signoff sim`` at the corner named.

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
     - Two causes were found (design notes, run-end bits). The light's edges sat 0.23 to 0.34 ns before the measured hold instants, so each bit shared its window with the next one; the link and wake benches now move the light to the instant at which GA of segment 0 crosses half supply. The re-track charge is cut from about six bits of history to about four by re-tracking both samplers when PHA falls. The gain from node to latch input at 0.9 V and 1.1 V of node is within 4 to 7% of its value at 1.0 V at ss_hot, so the tail's headroom is not a cause. The smallest latch-input difference is now 32.9 to 49.7 mV over the five corners, with the latch input of a lone bit at 70.7 to 86.5 mV.
     - ``link`` prints ``dvlatch_one_mv``, ``dvlatch_zero_mv`` and ``transfer_worst`` at every corner; row ``latch_margin`` (11 mV, three sigmas of the latch's own offset and noise); ``range`` bench and row ``gain_range`` at ss_cold and ss_hot.
   * - T2
     - The node's mean over the second pass spread from 0.938 to 1.082 V over 10 mismatch samples at ss_hot, because the OTA's 1 um2 input pair and mirror, multiplied by 1/k = 3, set the node's DC point.
     - blocking
     - SERVO_T2
     - Row ``node_dc`` on ``link.vin_dev_mv``: every mismatch sample within 50 mV of VREF at ss_cold and ss_hot.
   * - T3
     - The offset sigma of one segment was 8.3 mV against 4 mV (pair 5.5, dummies 4.7, samplers 2.9, latch 1.7).
     - blocking
     - Samplers and dummies in pfet_01v8, whose threshold slope is less than half that of the lvt device, re-track when PHA falls, and a 68 uA tail: 4.55 mV over 30 samples at tt. The pair's own threshold mismatch (about 4.2 mV) is left, and a larger pair loses more worst-bit margin than offset; three attempts are recorded in the design notes and the row stays in signoff/pending with its best figure.
     - ``offset_sigma`` (30 samples at tt) and ``errors_mismatch`` (10 samples at ss_cold and ss_hot).
   * - T4
     - The servo bench loaded the node with 350 fF for the segments, against a measured C_in of 264 to 269 fF, so its crossover was 2.7 to 4.0 MHz instead of 4.7 to 7.1 MHz and its phase margin read high.
     - erodes
     - SERVO_T4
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
     - SEQ_T7
     - ``wake`` prints ``data_ns`` and ``wake_ns`` at every corner.
   * - T8
     - pd falling at 20 ns and rising at 25 ns, with PH0 low, in the second cycle after a release: the clock gate made an edge that PH0 never made, the pdb, hold and pre flop loaded pdb = 1, and with PH0 stopped pdb stayed high for as long as pd was high.
     - blocking
     - SEQ_T8
     - SEQ_T8_TEST
   * - T9
     - The samplers' n-well on VIN had no junction to the substrate in the schematic, about 5 to 7 fF per segment.
     - erodes
     - Each segment carries the kit's substrate to n-well diode on VIN, area 12 um2 and edge 14 um for a well about 3.5 by 3.4 um around both samplers and a tap; C_in rose from 268 to 301 fF at tt. The core's own configuration leaves the diode out of the layout-versus-schematic reference, because the drawn well will replace it.
     - ``link`` prints ``cin_ff``.
   * - T10
     - The last clean run took 19.5 to 27.5 minutes on 8 cores, of which the wake bench took 69 to 104 CPU-minutes.
     - risk
     - The wake bench stops 40 bits after dvalid, which rises at cycle 100, instead of running to 1100 ns. The README's CPU-time table is renewed from the whole run.
     - README, CPU time of each bench.
