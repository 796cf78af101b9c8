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
