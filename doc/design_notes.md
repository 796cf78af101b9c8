# Design notes

Each entry is a failure met while the channel was designed, with its cause and its fix. Figures are from the schematic, from design runs of the project's benches or of block testbenches that are not part of the project, at the corner named (tt where none is).

## Segment front end

**Switched tail loses the held signal.** With the pair cut off at both hold instants and the tail switched on after B held, the node-to-pair transfer was 0.35 to 0.46 at tt. The gate capacitance of a 6 um2 nfet_01v8 is about 11 fF cut off and 30 to 40 fF conducting, so the held charge difference spreads over the larger value. The channel charge also came from the floating gates, whose common mode fell from 1.0 V to 0.62 V, and the tail left saturation. A weak-inversion pair, a small standing bleed and extra fixed hold capacitance (50 and 150 fF) were tried and gave 0.24 to 0.56. Fix: the tail switch was removed and the pair runs all the time, so the hold and decision capacitances are equal.

**Errors at the corners.** With the pair always on and 1 pF of cap_mim_m3_1 on its common source, the link bench made no error at tt and ss_hot but 2, 12 and 15 errors at ss_cold, ff_cold and ff_hot. The node steps were right. The latch inputs carried a pattern-dependent offset, and the offset bench read a systematic offset of -30 to +12 mV over the corners. The three causes below were found and fixed, after which the link bench makes no error at any corner.

**Latch precharge kicks the held gates.** When the StrongArm precharges, its tail rises through the input pair and drives the pair outputs to about 2.1 V, and they settle over 0.7 ns. A and B were held at different points of that settling through the pair's Cgd. Holding LEN low removed 4.4 mV of the 3.5 mV hold-node offset at tt. Fix: cascodes on the pair drains, which also remove most of the Miller charge.

**Dummy channel couples the held gate to the node.** A dummy with its body on the node coupled the held gate to VIN (0.075 of a node step at 10 GHz). Fix: dummies in their own n-well on VDD, widened from 0.75 to 1.0 um to make up for the body effect. A dummy with its body on its own hold node was rejected, because its gate-to-body capacitance put GAB's whole swing on the hold node.

**Late dummy edge.** GAB and GBB came one inverter after GA and GB, so the held node spiked by 40 to 80 mV before the dummy absorbed the charge, and B's spike was still in the pair output when the latch fired. Fix: GAB and GBB are taken from the stage before GA and GB through an always-on pass gate, so they switch with the samplers.

**Slow sampler.** A 0.84 um sampler tracked with a 228 ps time constant. Fix: 1.5 um in two fingers with the hold node on the shared middle drain, 133 ps, and half the hold node's junction to the node's well.

**Offset sigma twice the limit.** The offset bench read 8.3 mV over 30 mismatch samples at tt against 4 mV, and 6 of 10 mismatch samples of the link bench made errors at ss_cold and ss_hot. Shifting one device at a time by the kit's own mismatch term, and running the kit's mismatch on one group at a time, split it into the pair (5.5 mV), the dummies (4.7 mV), the samplers (2.9 mV) and the latch's cross-coupled nfets (1.7 mV); the rest added under 1 mV. The dummies and samplers were lvt devices, whose threshold slope (13.9 mV um) is more than twice that of pfet_01v8 (5.9 mV um). Fix, in part: samplers and dummies in pfet_01v8 at L = 0.15 um, which cuts the injected-charge mismatch to about a quarter. The pair's own threshold mismatch is left, and the records below show why a larger pair does not help here.

**Run-end bits decided on a fraction of their signal.** On the link bench at ss_hot the held gate difference of the last bit of a run was 0.25 to 0.3 of its node step, and the smallest latch-input difference was 6.8 mV against 30 to 40 mV for a lone bit. Two causes were found. First, the light's edges sat 0.1 ns after the phase crossings while GA crosses half supply 0.33 to 0.44 ns after them, so about 0.3 of each bit's charge fell into the window of the bit before, which costs a bit that ends a run 0.6 of its step. Second, each re-track at (k + 3.5)T handed C_x times about six bits of history back to the node, inside another bit's window, against the run. A static check shows that the tail's headroom is not a cause: the segment's gain at 0.9 V and 1.1 V of node is within 4 to 7% of its gain at 1.0 V at ss_hot (range bench). Fix: the link bench measures when GA of segment 0 crosses half supply and moves the light's edges there (the wake bench, whose co-simulated sequencer cannot run a second transient, puts them 0.375 ns after the phase crossings, the middle of the extracted corners' delays), and both samplers re-track at (k + 2.5)T when PHA falls, which leaves about four bits of history. The latch fires at (k + 2)T as before and resolves 0.16 to 0.24 ns before the samples are released at ss_cold.

**Budget of the changed segment.** The table is the basis on which the change was chosen and reviewed; every figure is from the schematic, from design runs of the project's benches with the light aligned as above, at ss_hot unless the row names another corner. The first column is the first cut with the light aligned, the second the reviewed segment with the review's first fixes (dummies back in their own well, tail at 68 uA; samplers 1.5/0.15, pair 4/0.5), the third the segment as built (samplers 3.0/0.15, pair 8/0.5), whose figures are from the clean-clone CI run at commit a29f0e4 where that run has them.

| quantity | first cut | after review | built | basis |
|---|---|---|---|---|
| offset sigma, node-referred (tt, 30 samples) | 8.3 mV | 4.55 mV | 3.24 mV | offset bench |
| systematic offset (offset bench) | -0.4 mV at tt, -2.6 to +1.1 over the corners | +1.6 mV at tt, +2.1 at ss_cold | +2.4 at tt, +2.9 at ss_cold and ss_hot | offset bench |
| transfer (offset bench) | 0.84 to 0.85 | 0.84 to 0.87 | 0.82 to 0.85 | offset bench |
| C_x per side | about 18 fF | about 17 fF | about 27 fF | pair gate, sampler drains and overlap, dummy |
| C_in from the lone bits | 301 fF | 322 fF | 386 to 408 fF over the corners | about six samplers track at once instead of four |
| worst bit's gate transfer | 0.34 | 0.52 | 0.37 to 0.45 | link bench |
| smallest latch-input difference (one, zero) | 16.5 mV (36.1, 16.5) | 49.1 mV (49.1, 57.9) | 40.5 mV at ss_hot, 29.3 to 51.1 at the other corners | link bench |
| latch input of a lone bit | 40.1 mV | 76.8 mV | 73 to 101 mV | link bench; the tail runs at 68 uA instead of 34 uA |
| active power (tt) | 1.49 mW | 1.72 mW | 1.75 mW | link bench |

Referred to the node, the worst bit's margin is the smallest latch-input difference over the latch input of a lone bit, times the lone bit's node step: 6.9 mV for the first cut with the light aligned, 14.8 mV for the reviewed segment and about 9 mV for the built one at ss_hot, against offset sigmas of 8.3, 4.55 and 3.24 mV.

**Attempts at the offset and mismatch rows.** Four segments were built and measured against the specification's 4 mV on the offset bench at tt with 30 mismatch samples, and against zero errors in every mismatch sample of the link bench at ss_cold and ss_hot (schematic, design runs with the light aligned).

| attempt | segment | offset sigma | link errors in 20 mismatch samples |
|---|---|---|---|
| 1 | first cut: lvt samplers 1.5/0.35 and lvt dummies 1.0/0.35 in a well on VDD, pair 4/0.5, tail 34 uA, re-track at (k + 3.5)T | 8.3 mV | 6 of 10 samples fail at each corner, light not aligned |
| 2 | samplers pfet_01v8 1.5/0.15, dummies pfet_01v8 0.75/0.15 in the samplers' well on VIN, re-track at (k + 2.5)T | 5.54 mV | 1 of 5 samples fails at ss_hot, light not aligned |
| 3 | as 2, with the dummies in their own well on VDD and the tail at 68 uA | 4.55 mV | 1 sample fails at ss_cold (2 bits); the gain at 0.9 V of node falls by 27 % at ss_cold |
| 4 | as 3, with samplers 3.0/0.15, dummies 1.5/0.15 and the pair 8/0.5 | 3.24 mV | 3 samples fail (1, 2 and 1 bits) |
| 4, drawn | segment of attempt 4 drawn and extracted in all five positions, with the wider clock chains and the gate-line trim (notes on the extracted core) | 3.51 mV | 8 samples fail (1 or 2 bits); CI run at de4f26a |
| 5 | attempt 4 with the pair's offset stored in every frame on a correction pair (entry below), drawn and extracted | 2.34 mV (schematic) | schematic: none of 10 at ss_hot or ss_cold; extracted: 6 of 10 fail at ss_cold |

Side runs that were not kept: lvt samplers with the dummies off gave 5.6 mV with a systematic offset of +7.6 mV, and standard-Vt samplers with the dummies off 5.05 mV with +5.6 mV. Attempt 4 meets the offset row, drawn and extracted too; the mismatch row is missed because the worst bit keeps only about 0.45 of a lone bit's latch input, so a segment offset of 2.5 to 3 sigma, which 50 segment draws reach, or the latch's own offset takes the rest. Each re-track still hands C_x times about four bits of history back to the node inside another bit's window, and C_x is mostly the pair's gate. The next step is an offset that does not pass through the pair's threshold, so that the pair's gate and C_x can shrink: storing the pair's output offset while both samplers track, on series capacitors or on current-storing loads. A first try of series capacitors showed the StrongArm's kickback moving the floating latch inputs and, through the capacitors, the pair outputs by up to 1 V at each clock edge, so that change needs its own design and review.

**Offset sigma within the sampling error of its row.** With the wake's acquisition the replica, its feed and the PRE inverter left hg_bias, five transistors in all, and the offset bench, whose hg_bias comes before the core, read 4.88 mV over 30 samples at tt instead of 3.51 mV (CI run at 69b42a4). The segment did not change. The fixed-seed mismatch draws follow the order of the devices in the deck, so every sample of the core drew afresh, and with the old hg_bias the same bench read 3.51 mV again (design run). The two sets of 30 samples are independent estimates of one sigma and pool to 4.25 mV. A set of 30 has a standard error of about 13 %, so the segment of attempt 4 does not meet the specification's 4 mV with margin, and its 3.51 mV was a favourable set. The link bench's mismatch samples drew afresh too, and 5 rather than 8 of 20 make errors. Not fixed: the row stays open in signoff/pending with the attempts above, until the pair's offset no longer reaches the decision.

**Split of the offset by device group.** With the kit's mismatch on one group of the extracted segment at a time (make offset-split on commit b3fdd39, doc/offset_split.md, 30 samples each at tt and ss_hot), the pair gives 3.76 and 3.89 mV of node-referred sigma, the samplers 0.95 and 0.85 mV, the dummies 0.94 and 0.95 mV, the latch 0.93 and 0.72 mV, the rest of the segment (clock gates, tail, cascodes, loads, common-source capacitor) 0.99 and 1.09 mV and the blocks outside the segment 0.09 and 0.16 mV. The groups add in quadrature to 4.22 and 4.30 mV against 4.02 and 4.18 mV with every group on and the same draws. The pair holds about 80 % of the variance, as the kit's threshold term predicts (about 2.7 mV at the gates, over a transfer of 0.78), so storing the pair's offset is the change the split supports. Storage leaves the other groups, about 1.9 mV together. The same split with the offset bench's earlier step at 4.55 to 4.65 ns gave 3.41 and 3.39 mV for the pair and 3.64 and 3.65 mV all on (design run on commit 79de783, extracted segment), so the step midway between the holds reads every group about 10 % larger.

**Budget of the swing row.** S_3sigma = K (V_sys + 3 sigma_os + Q sigma_n), with K = 2 C_in / (f_w T) and Q = 7.03 for 1e-12. With C_in 426 fF and f_w 0.63 at ss_hot, K is 1.69 uA per mV. Today's figures (sigma_os 3.95 mV, sigma_n 0.95 mV, V_sys +3.3 mV as the samples' mean) give 36.9 uA, as the model bench printed at 2906775 (make model), and 15.0 uA without mismatch (15.1 uA printed). The table is the budget of the stored offset as planned and as measured (design runs, schematic unless the row says otherwise, ss_hot unless it names a corner).

| quantity | today | storage, planned | storage, measured | basis |
|---|---|---|---|---|
| C_x per side, C_in, f_w | 27 fF, 426 fF, 0.63 | unchanged | unchanged | the correction pair does not touch the hold nodes |
| sigma_os, pair | 3.89 mV | 0.9 mV (residue 0.25) | 1.9 to 2.1 mV (residue 0.50 to 0.55) | offset split; residue from a 5 mV source in series with one pair gate, offset bench at tt and ss_cold |
| sigma_os, correction pair and switches | | 0.75 and 0.7 mV | about 0.3 and 0.5 mV | kit's constants over the loop gain of 2.1 to 2.2 (.op of one sampling block), estimate |
| sigma_os, samplers, dummies, latch, rest | 0.85, 0.95, 0.72, 1.09 mV | the same | the same | offset split |
| sigma_os, total at tt | 5.41 and 4.02 mV extracted (two sets of draws), 2.79 mV schematic with the earlier step | 2.3 mV | 2.34 mV (schematic) | offset bench, 30 samples at tt |
| sigma_n | 0.95 mV | 1.17 mV | not measured | model, .noise estimate |
| history, offset after four ones less after four zeros | -2.0 to -4.5 mV over the five corners (extracted) | not budgeted | -2.75, +0.25 and +0.75 mV at tt, ss_cold and ss_hot | history deck below |
| S_3sigma | 36.9 uA | 29.3 uA (review: 31.1 like for like) | not measured, the extracted channel failed first | equation above |
| worst-bit margin over sigma_os | about 2.3 at ss_hot and 2.0 at ss_cold (estimate) | 3.9, 3.5 | schematic 3.7 and 3.2; extracted 0.05 at ss_cold | node-referred worst bit from the link bench (smallest latch-input difference over the lone bit's gain) over the 2.34 mV at tt |
| active power at tt | 2.55 mW | 2.75 mW | not measured | the correction tail is taken from the pair's tail, so only the clock gates add |

**Attempt 5: the pair's offset stored in every frame.** Each segment gained a correction pair (nfet_01v8_lvt 16/0.5 in weak inversion, drains on the cascode sources, 12 uA tail mirrored from VBN) whose gates sit on 5 x 5 um cap_mim_m3_1 capacitors. While PHA is low both samplers track the node, so both pair gates carry the same voltage, and a pfet_01v8_lvt 2/0.35 switch joins each correction gate to its own pair output. The loop then stores the current that nulls the pair's output offset, and the switches open two inverters after PHA rises, 0.14 ns before GA holds A at ss_cold. The pair's tail fell from 68 to 56 uA so that the loads carry 68 uA as before and the latch keeps its common mode, and the latch clock became LEN and PHL and PHB, so the latch precharges at (k + 3.5)T, 1.5 bits before the release. Frame of segment k, T = 0.8 ns:

| event | time |
|---|---|
| A holds, B holds | kT, (k + 1)T |
| latch fires | (k + 2)T |
| both re-track, storage switches close | (k + 2.5)T, PHA falls |
| latch precharges | (k + 3.5)T, PHB falls |
| storage switches open | (k + 5)T plus two inverters, before A holds |
| a parked re-track (later change) | (k + 2.5)T to about (k + 4)T; the storage can run while both gates are parked |

The plan's first form, reviewed before it was built (Review of the stored offset in doc/design_review.rst), carried each decision into the next one. Its standard-Vt switch was in subthreshold at ss_cold, and the latch's precharge came 0.5T before the release, so the correction gates were released holding the decision's and the precharge's kicks. The offset after a one and after a zero differed by 4 to 7 mV against the repeat. The fixes above brought that difference to -2.75 mV at tt, +0.25 at ss_cold and +0.75 at ss_hot, against -2.5 to -4.5 mV for today's segment, using a deck that bisects the fifth frame's decision after four forced ones and after four forced zeros (design runs). On the schematic the storage left 0.50 to 0.55 of a pair offset, because the loop gain of the correction pair on the loads is only 2.1 to 2.2 at the tracking point (.op of one sampling block) and the latch's precharged inputs pull on the outputs while it settles. The offset bench read 2.34 mV over 30 samples at tt, and none of 10 mismatch samples of the link bench at ss_hot or ss_cold made an error. Their smallest latch-input differences were 26.1 and 15.6 mV, against one of 10 failing at ss_hot for today's segment on the schematic.

Drawn and extracted (hg_core SIGNOFF PASS), the channel failed. At ss_cold without mismatch the smallest latch-input difference was 0.49 mV against 38.7 mV for today's extracted segment, and 6 of 10 mismatch samples made errors. At ss_hot none of 10 did, but the smallest differences were 7.1 to 15.7 mV. The correction gates were released with a difference that spread by 7.7 mV (sigma over the frames) on the pattern, because the extracted pair outputs, loaded by the wiring, the storage switch's reach across the cell and the latch's inputs, do not settle from the decision's kick within the 2 ns that both samplers track at ss_cold. Every decision therefore left part of itself in the next frame's correction. On edited copies of the extracted netlists at ss_cold, a 6 um switch gave 7.2 mV, an output equalizer from the re-track to the precharge 11.4 and 15.1 mV, and a storage window opened only after the re-track gave 2 errors. Other forms tried on the schematic: a precharge at (k + 2.5)T left the latch too little time and made 6 errors on the link bench; storing only for the last half bit after an equalizer left 0.65 of the offset, because the outputs had not left the equalized state when the switches opened; storing while the latch holds its decision left +7 mV of systematic offset. Not fixed: the segment of attempt 4 stays, errors_mismatch and offset_sigma stay in signoff/pending, and this is the fifth recorded attempt at swing_ber. Storing the offset at the pair outputs needs an output node that settles within a frame, a lower load resistance with more tail current or a buffer between the pair and the latch, and that is a change with its own budget and review.

**Step of the offset bench and of the core deck.** Both decks stepped the node from 4.55 to 4.65 ns, which at the slow corners falls on the A hold of the second frame (GA crosses half supply at 4.59 ns at ss_cold). The offset bench now measures GA's and GB's crossings and centres its step between them, and reads the transfer at the latch instant rather than at 5.7 ns (then LCK's half-supply crossing, since moved before the kickback, under Model). On the extracted segment it reads 3.375, 4.625 and 3.625 mV with transfers of 0.784, 0.656 and 0.786 at tt, ss_cold and ss_hot (design runs at b3fdd39), against +2.4 to +3.1 mV and 0.81 to 0.84 with the old step. The lower transfer at ss_cold is the standard-Vt samplers' slow tracking, which a step closer to B's hold exposes. The range bench places its step the same way and reads its gain as the latch fires, and its spread at ss_cold is 33.3 % against 25.7 %. The model's core deck, whose step sets the model's gain, was tried midway too. The lone bit of the agree bench then fell 22 % short of the transistors at ss_cold (9.4 % at tt), and a ramp from A's crossing to B's fell 29.5 % short, because the pair output has less time to settle before the latch fires. The core deck therefore steps 0.2 ns after A's measured crossing, when A has held at every corner, and the agree bench reads 1.5, 6.6, 2.1, 0.5 and 7.6 % at tt, ss_cold, ss_hot, ff_cold and ff_hot (design runs at b3fdd39).

**Noise of the poly resistors and of the sink's gate.** A res_high_po 0.69/30 on 10 fF gave onoise_total of 608 uV through signoff's models, against 643 uV for a linear 14.7 kOhm (probe deck at tt, design run). The models that signoff loads draw the resistor as linear rhead and rbody elements, which make noise, so the project's noise decks already carry the loads' noise. The behavioural resistor of the kit's own ngspice library is the noiseless one, and no deck here uses it. The sink's term of the model was 2 kT gamma g_ms T over C_in squared and left out the noise that reaches VG through Rz, Co, the filter and the OTA. The node deck now runs .noise on the node with the servo closed, and the model takes the difference of two samples a bit apart from that spectrum (4 sin^2(pi f T) weighting).

**Light phase.** With the light's edges moved by -150 to +200 ps from the measured hold instant, the smallest latch-input difference at ss_hot was 9.6, 25.9, 41.7, 41.6, 40.9, 37.2, 30.5 and 19.1 mV for -150, -100, -50, 0, +50, +100, +150 and +200 ps of lead, so the hold instant at GA's half-supply crossing is within 50 ps of the best phase (link bench, schematic, segment of attempt 4).

## Latch and clocks

**Latch hysteresis.** With the comparator driving the NAND latch directly, the NAND's gate and Miller load depended on the stored state and favoured the previous decision by 1 to 2 mV at tt. Fix: two inverters per side between the comparator and the latch, whose state is the same before every decision.

**Slow latch path.** The SR latch and buffer took about 280 ps after the comparator at tt. Fix: larger NAND pull-ups, and D driven from a copy of the Q-side NAND.

**Power-down leakage of pull-ups.** At ff_hot a switched-off pfet_01v8 leaks about 97 nA per um. The latch drew 1.0 uA, hg_clkin 5.0 uA and the five hg_segclk 3.5 uA in power-down, against 2 uA for the macro. Fix: pfet_01v8_hvt (0.26 nA per um) for every pull-up that is off in power-down, 1.5 times wider where it sits on a clock edge. The pd bench then reads 0.34 uA at ff_hot.

## Servo

**OTA draws 46 uA in power-down.** Pulling the mirror gate to VDD while VG was pulled low let the input pair, biased at VREF, conduct from the mirror node to the output. Fix: a pfet header on the mirror sources.

**OTA tail current spread.** A narrow tail mirrored from a wider bias diode gave 0.17 to 0.36 uA over the corners, because the narrow-width threshold shift differs by corner. Fix: the tail is one unit (1/8) of a diode of 33 identical units.

**Crossover spread from node loading.** The filter's 150 kOhm to VREF and the sink's output conductance loaded the node with about 9 uS, a pole near 3 MHz at the crossover, and f_c scaled with the square of the resistor corner (1.3 to 3.3 MHz). Fix: Rf 750 kOhm and the divider 375 kOhm, which moves the node pole near 1 MHz; f_c is then 2.6 to 3.7 MHz.

**Preset too slow for Co.** A replica fed with 40 uA charges the 5.45 pF Co to 0.85 V in about 120 ns and then settles with Co over its own g_m, so V(VC) ended 58 mV below the sink's VG at ss_hot. Fix: four copies of the sink fed with 16 x IREF during PRE.

**Node offset over mismatch.** In ten mismatch samples of the link bench at ss_hot the node's mean over the second pass ranged from 0.938 to 1.082 V. On the servo bench at ss_hot, with the kit's mismatch on one device group at a time over 30 samples, the OTA's pair (1 um2 of nfet_01v8_lvt) gave 18.2 mV of node sigma and its mirror (1 um2 of pfet_01v8) 17.9 mV, 24.7 mV together, because the divider's k of 1/3 multiplies the OTA's offset by three. Fix, in part: a pair of nfet_01v8 at 1.6/1, whose matching slope is 3.4 against 5.5 mV um and whose f_T is 71.5 MHz at ss_hot, and a mirror of pfet_01v8 at 1.5/3 in moderate inversion, whose g_m is 0.63 of the pair's. With k = 1/2 as well the servo bench read 11.2 mV at ss_hot, but that loop needed Co at 9 pF (next note), so k went back to 1/3, which leaves about 17 mV of node sigma from the kit's constants.

**Preset too slow for a larger Co.** With k = 1/2, Rz 19 kOhm and Co 9 pF, the loop had 65 to 78 degrees, but in the wake bench V(VC) ended the preset 11.5 mV below VREP at ss_cold (6.1 mV at ss_hot), and after the release the node ran up to 2.16 V, where the p clamp's drain junction holds it, and stayed there to the end of the run. The sink's error of about 1.7 uA is more than the 0.3 uA of OTA current can correct through Rz (about 0.9 uA at once), and it slews Co at 33 mV/us. Fix: Rz 40 kOhm and Co 5.4 pF again, with k = 1/3, so the preset settles as in the first cut; with the new OTA and the measured C_in the servo bench reads 60.5 to 73.4 degrees and 3.3 to 4.6 MHz.

**Servo bench loaded with twice the node capacitance.** The servo bench put 150 fF of photodiode and 350 fF for the segments on the node, while the link bench measured C_in of 264 to 269 fF in all, so its crossover was 2.7 to 4.0 MHz instead of 4.7 to 7.1 MHz. Fix: the segments' stand-in is the measured C_in less the photodiode and less the 42 fF that hg_node and hg_filter put on the node, in one parameter with its reason (192 fF for the changed segment's 384 fF at the least).

**Slow recovery from a step of average photocurrent.** In the step bench (`make servo-step`, with Co at 9 pF and the first-cut segments), a 2 uA step took the node's mean 161 mV up at ff_cold and 199 mV at ss_hot, and it was back within 10 mV only about 465 and 628 ns after the step. The node capacitance at the loop's frequencies was 291 and 296 fF, about 30 fF above the lone-bit C_in, because the hold capacitances are refreshed once per frame. With Co back at 5.4 pF and the segment as built (schematic, runs on commit de4f26a), the step took the mean 139 and 163 mV up and it was back within 10 mV 581 and 784 ns after the step (projected along the tail), with 331 and 343 fF at the loop's frequencies. On the extracted segments, with Rz at 33 kOhm and the sink's current read from a copy whose gate and drain follow VG and VIN through unity buffers, the step takes the mean 120 and 152 mV up and it is back within 10 mV 373 and 591 ns after the step (projected), with 400.3 and 414.0 fF at the loop's frequencies (make servo-step on commit 58b84fd, doc/servo_step.md). The extracted wiring adds about 70 fF at the loop's frequencies. No row of the specification bounds the step's recovery.

**Wake off the nominal photocurrent.** The wake bench at tt with the pattern around 30, 35, 40, 45 and 50 uA (0.75 to 1.25 of I_nom = 4 x IREF) read a wake time of 398.5 ns at 40 and 45 uA, 402.5 ns at 35 uA with the data right only 4 ns after dvalid rose, and no correct stretch with dvalid high before the end of the run, 434 ns after the release, at 30 and 50 uA (make wake-sweep on commit 701361b, extracted segments). The preset sets the sink for I_nom, so after the clamps open the difference charges the node: it ran 0.78 V below VREF at 30 uA and 1.2 V above it at 50 uA, where the pMOS clamp's junction holds it, and about 0.3 V either way at 35 and 45 uA, while the OTA's 0.3 uA slews Co at about 56 mV/us. Fix: the sink acquires the photocurrent on waking (next entries).

**Budget of the wake acquisition.** Before the change, the sink carried the replica's I_nom after the release, and the node saw dI = I_avg - I_nom. The OTA corrects at once only through Rz, g_ms I_tail Rz = 269 uS x 0.29 uA x 40 kOhm = 3.1 uA at tt (servo bench), and slews the rest on Co at Co / (g_ms I_tail) = 0.070 us per uA. This gives 0.13 us for 5 uA, against the data right 188 ns after the clamps opened at 35 uA, and 0.48 us for 10 uA, longer than the 220 ns that the run left after the release at 30 and 50 uA, which found no correct stretch. The sink and the replica differ by about 5 % sigma by the kit's constants (an estimate), so a mismatch sample 1.5 sigma off already exceeds 3.1 uA, as 3 of 5 samples at ss_cold did.

In the change the sink is diode-connected through Co while the node's clamp and Rf are open, so VC settles where the sink carries the light's average, with a time constant of (Co + C_in) / g_ms = 17 to 35 ns over 20 to 60 uA and the corners. At the end the gate opens, the node's clamp closes for two cycles, and both clamps then open. The terms of the sink's error at the release are below. The estimates take the sink's operating points at the five corners (.op, schematic: V_GS 744 to 962 mV and g_ms 165 to 351 uS over 20 to 60 uA).

| term | equation | worst | basis |
|---|---|---|---|
| incomplete settling | dI_0 exp(-T_acq / tau), 42 cycles of acquisition | under 0.1 uA | estimate |
| pattern ripple | running sum of the pattern through the acquisition's time constant, set by where the acquisition ends | up to 2.5 uA peak to peak over the phases (ff_cold, 60 uA) | acquire bench over eight phases |
| drain voltage | g_ds (VREF - V_GS) | +0.37 uA at ff_hot, 20 uA | estimate; sink too strong |
| filter current | (VREF - V_GS) / Rf | 0 | Rf is cut off while the sink acquires |
| OTA offset | g_ota V_os, with 8.1 mV (three sigmas) | 0.03 uA | estimate |
| gate charge | about 1 fC on Co, times g_ms / (Co + C_in) | under 0.1 uA | estimate |
| sum | | -0.91 to +1.47 uA | acquire bench, make acquire-sweep on commit 58b84fd |

The node then moves by about dI / (C_eff w_c) at its peak and comes back with Rz Co. Over the eight phases the node's mean over the pass before dvalid is -102 to +23 mV (acquire bench, schematic), and -114 mV in the whole channel (extracted segments, CI run at 69b42a4) at ff_hot, 20 uA and the worst phase, where the data is right from the first bits after LEN, 166.9 ns before dvalid (wake_low). The whole channel sits 10 to 35 mV below the acquire bench, whose segments are a plain capacitor.

**Preset fed by a bias that had not settled.** The first cut of the change kept the preset of Co from the sink's replica, fed with 16 x IREF through the pMOS mirror that follows VBN_PAIR. On the acquire bench, where VBN_PAIR carries only its own capacitor, V(VC) - VREP at the end of PRE was -1 mV. In the whole channel the five segments' tails load VBN_PAIR, which had reached only 0.64 V after 100 ns at tt. The replica's feed had not started when PRE ended at cycle 26, and VREP and VC stood at 0.089 V (wake bench, tt, design run). The acquisition then had to charge Co from the light alone, which takes about 200 ns at 20 uA. Fix: the preset drives VC from VREF, which lies above V_GS at any light, so the acquisition starts by discharging Co through the sink and needs no bias. The replica, its feed and its 160 uA during PRE are gone from hg_bias, and PRE and the acquisition start at cycles 4 and 8. At the end of PRE, V(VC) is within 34 mV of VREF at ss_cold (wake_high).

**Phase margin at a crossed corner with the loop's capacitance.** With the node's capacitance at the loop's frequencies (330.8 fF, step bench) in place of the lone-bit C_in, the servo bench read 49.7 degrees at 6.03 MHz at ff_rchigh_cold, where the fast sink and the high resistors raise the crossover. Rz of 36 kOhm gave 52.9 degrees there, and 33 kOhm gave 55.4 degrees, with 63.3 degrees at ss_cold (servo bench on the earlier hg_comp, design runs). Fix: Rz is 33 kOhm (0.69/70), so the zero moves from 0.74 to 0.89 MHz and the crossover falls by about 12 %. The OTA's immediate correction through Rz falls in proportion, which the acquisition no longer needs. The step bench on the extracted segments then found 400.3 fF at the loop's frequencies rather than 330.8 fF, and with it the servo bench reads 65.8 to 74.1 degrees at the five corners and 59.0 degrees at ff_rchigh_cold (make crossed).

**Data-valid count in mismatch.** With the acquisition the data was right from the first bits after LEN, at cycle 58, at the five corners and at both ends of the light's range, and dvalid was first set to cycle 84 to shorten the wake runs. In five mismatch samples at ss_cold, sample 5 then made one error 3.7 ns after dvalid rose (lead -4.3 ns), and sample 1 two errors on one bit of the pattern 32 ns apart, before dvalid. Both followed the release while the node's mean settled from +40 to -35 mV, and neither sample makes an error on the link bench, whose node has settled. Starting LEN during the acquisition (cycle 30) left the node's mean and the errors unchanged, so the latches' kick is not the cause. Fix: dvalid rises at cycle 100, 48 cycles after the release, as before the change, and the run ends at 452 ns.

## Sequencer

**pd did not always force power-down.** In an Icarus run of hg_seq, pd fell at 20 ns and rose again at 25 ns with PH0 low, in the second cycle after the release. The clock enable fell at once with pd, so the OR gate made a rising edge that PH0 had not made, and that edge loaded pdb = 1 from the synchroniser's old state. With PH0 running, pdb and hold then carried a half-cycle runt. With PH0 stopped after pd, pdb stayed 1 for the 225 ns that pd was high, and the bias and every block that it feeds stayed on. Fix: pd and reset set every output to the power-down state asynchronously, so pdb, hold and pre fall together with len and dvalid. The gate's enable is a flop that only a rising edge of the gated clock can stop, while PH0 is high, and a release restarts it at once. The sequencer bench (benches/seq_tb.sv, against a behavioural model of the sequence) covers this case in every cycle of a wake with PH0 running and stopped, a release with PH0 stopped, pd pulses shorter than a cycle and a runt first edge; the earlier RTL fails it.

**Setup slack of the outputs after the acquisition's counts.** With acq and its counts added, the first routed hg_seq missed setup by 0.049 ns at ss_100C_1v60 on the path from the counter through its incrementer to dvalid, because each output compared count_next with its count. Fix: the outputs compare count with each count less three, which gives the same edges and keeps the incrementer out of their paths; the slow corner's slack is 0.324 ns (seq_flow at aa34520).

## Model

**Model's lone bit 30 to 55 % short of the transistors.** The model's first cut took the latch input at zero step from the core deck, whose node is held by a source, and read -15.9 mV at tt. Its sampling window came from segment 0 alone on a node where a capacitor stood in for the other four segments, and the fit gave a tracking time constant of 95 ps with A holding 77 ps before its gate crossing, so a lone one kept only 0.68 of its charge. A lone one then reached the latch with 37 to 59 mV in the model against 65 to 81 mV on the transistors (dv_err_pct 9.4 to 54.1 %, make model on commit 5d65663, extracted segments). In the channel the other segments' clock edges and re-tracks reach the node between a segment's two samples, and this step, the same in every bit, balances ones and zeros at the latch. Fix: the bank deck (model/decks/bank.sp) runs the five drawn segments, clocked as in the channel, on a node that light charges, with the servo left out, the sink off and 1 MOhm to 1.0 V. One frame without light gives every segment's latch input on a still node (-7.6 mV for segment 0 and -0.8 to -5.3 mV for the others at tt, agree bench in the CI run at 2906775, extracted segments), and four more frames give the window's shares. Each ngspice deck draws its own mismatch, so the bank runs without it, and the offset found on the core moves by the bank's still-node input less the core's, over the gain. The single-bit transition of the agree bench is now taken by segment 0, whose parameters the model takes. Segment 2's lone one is also compared and printed.

**Window fit at its bound.** With the bank's shares the fit puts the tracking time constant at or near its lower bound of 2 ps (2.0 to 3.5 ps over the five corners), so the apertures alone carry the window. The last bit of a 5-bit run, which the tracking lag bears on most, then differs from the transistors by 4 to 28 % (ss_cold worst, the model above the transistors), while the lone bit agrees within 10 %. The fit is poorly conditioned at the bound: at ss_cold, reading the bank's waveforms through the link bench's reader, which rounds the time column differently, moved A's aperture from 85 to 94 ps and the lone bit's error from 6.4 to 4.4 % (CI runs at f88b8c8 and 2906775). The model's smallest latch-input difference on the pattern is therefore compared with the link bench's at the same corner in the datasheet. In the CI run at 69b42a4, whose mismatch samples drew afresh, ss_hot sample 20 measured shares of 0.494, 0.359 and 0.280, which the fit met within 0.051 at best from nine starting points, so the model bench gave no value for it and swing_ber was not measured. In the CI run at 79d10b0, with the latch instant moved before the kickback (below), the fit met every sample of the same draws, with tracking time constants of 2.0 to 31.3 ps at ss_hot.

**Model and link bench bit by bit.** Over the 40-bit pattern without mismatch the model's latch input and the link bench's differ by 10.3 mV rms and at most 29.1 mV at ss_hot (11.4 and 32.4 mV at tt), and the two find different worst bits. Their smallest values agree within 0.3 mV at ss_hot, while at tt the model's lies 10.6 mV above the link bench's (make model and the CI run at 79d10b0, doc/model_bits.png). The lone bit agrees within 9.1 % at every corner. With the tracking time constant at its bound, the model carries the history of a bit only through the apertures, the re-track steps and the servo, so it does not rank the bits as the transistors do. The swing row rests on the smallest value at ss_hot, which agrees, and on the offset, which the model takes from the drawn core. Fix: none yet.

**Latch instant on the kickback.** The agree bench, the link bench and the model's core and bank decks read the latch input where LCK crossed half supply, in 20 ps steps. By then the StrongArm's tail conducts and its kickback pulls the pair outputs together: at ff_cold the lone one's input was 93.5 mV 50 ps before that crossing, 83.6 mV at it and 33 mV 50 ps after it (agree deck in 5 ps steps, design run, extracted segments), and the channel read 72.5, 80.3, 83.6 and 83.7 mV there in 20, 10, 5 and 2.5 ps steps. The model's gain and still-node input were read the same coarse way, so the agree row passed with both sides low (0.5 to 7.6 % in the CI run at 49f541e). With the channel in 5 ps steps and the model unchanged it read 7.96, 9.22, 3.06, 13.25 and 13.52 % at tt, ss_cold, ss_hot, ff_cold and ff_hot, and the row agree_step held the channel within 0.46 % of a second run in 2.5 ps steps (signoff sim on commit 4ab41ba, extracted segments). Every deck in 5 ps steps at the half-supply crossing mended the row (2.5 % at ff_cold, 5.8 % at ff_hot, design runs), but its reading moves by about 1 mV for each ps of instant. Fix: the latch instant is LCK's rise through a tenth of the supply, before the tail conducts, for the channel and every deck of the model alike (LATCH_LEVEL in benches/link_post.py, which the offset and range decks repeat and a unit test compares), and every run read there takes 10 ps steps. There the input is flat, 91.9, 93.0, 93.1 and 93.2 mV at ff_cold in 20, 10, 5 and 2.5 ps steps. The agree bench now reads 0.3 to 9.1 % with ss_cold closest, and agree_step 0.08 to 0.26 % against a run in 5 ps steps (CI run at 79d10b0). With the model's decks also in 5 ps steps ss_cold read 9.8 % (design run). The link bench's smallest latch input moved by 0.5 mV at ff_cold from 10 to 5 ps steps (design run). The steps and the halved run take about 85 CPU-minutes more on the machine of that run (README).

**Bank runs packed into fewer frames.** To save a third of the bank deck's time, its four window runs were put into two frames, on segment 0 and on segment 2 or segment 4, with each frame's charge taken back in an unread bit. The shares then moved from 0.47, 0.37 and 0.28 to 0.62, 0.44 and 0.29 at tt, and the fit gave tracking time constants of 55 to 240 ps with apertures at their bounds, so the lone bit missed by 9 to 48 % (design runs of the agree bench with signoff sim on the uncommitted change, extracted segments). A segment re-tracks in the middle of the bit two after its own and hands back charge from what it held, so a run's charge and its return reach the other runs of the frame. Fix: none; the bank keeps one frame for each run, with each run's charge taken back two bits later.

## Layout

**Split pair halves in series.** The first hg_sample layout tied each pair half only to the cascode half above it, so LVS saw two A chains and two B chains instead of one device each. Fix: met2 straps join the two XA halves and the two XB halves.

**MIM spacing and unused gate contacts.** The first hg_sample failed DRC because the via3 that lands the common source sat 0.44 um from the MIM bottom plate, against 1.2 um (capm.2b) and 1.34 um (capm.11), and because the generator's unused bottom gate contacts were under the metal1 minimum area. Fix: the via3 sits 1.44 um from the plate, and the unused contacts are padded to the minimum area.

**Offset from uneven wiring.** The first hg_latch layout had the LCK track next to OUTM only, and its extracted coupling to OUTM was 1.40 fF against 0.45 fF to OUTP; with only hg_latch extracted, the offset bench read +5.4 mV at tt. In hg_sample the common source ran off the axis, and the XA and XB straps had unequal lengths (0.75 against 0.56 fF to CS), which read -2.4 mV. Fix: a second LCK track under OUTM (1.37 and 1.40 fF), equal XM and XP tracks on either side of TAIL, the common source on the axis with equal XA and XB straps and equal output straps. With the segment of attempt 3 and both blocks extracted the offset bench then read -0.4 mV at tt, +1.4 mV at ss_cold and -4.9 mV at ff_hot (private runs with the other blocks as schematics).

**Integer division in the row procedures.** The sink of hg_node (L = 1 um) got its source and drain jumpers 0.145 um from its centre instead of 0.645 um, because the length was written as 1 and Tcl divided integers, and LVS found the sink open. Fix: the stripe offset divides by 2.0.

**Stale layouts after a shared change.** A layout was rebuilt only when its own script changed, so a fix in layout/common.tcl left the old GDS in place. Fix: every layout also depends on layout/common.tcl, and each drawn cell on the layouts that it places.

**Ideal capacitors in the core netlist.** The core's reference netlist kept the 3 fF wire estimates on the pair outputs, and LVS refuses ideal elements. Fix: the reference drops them, because the drawn wiring replaces them (10.5 fF on each output); the estimated well diode has since moved to the channel (well-junction note above).

**Metal3 notch at the gate-line hops.** Each gate line drops from met4 to the sampler's met2 through via3 and via2, and a 0.3 um met3 neck between the via pads left a 0.23 um notch. Fix: the neck is as wide as the via3 pad.

**Extracted core in the channel.** With the extracted hg_core and schematic segments 1 to 4, the link bench made 4 errors at ss_hot and its smallest latch-input difference fell from 47.2 to 7.3 mV at tt (link bench, design runs). GA of the extracted core crossed half supply 180 ps later than the schematic's at tt (core alone: 354 against 175 ps after the phase crossing), LCK only 46 ps later. Three causes were found.

- hg_segclk's wiring dominates its stage loads. Each net runs from its n-row track through a met3 link to its p-row track, 5 to 7 fF a net against 2 to 4 fF of gates, and the gate tracks of successive stages lie side by side, so 1.0 to 1.5 fF sits between each stage's input and output. With one segment extracted, the light could be aligned to only one of two sets of hold instants, and segments 1 to 4 sampled 180 ps off it; the B hold of the extracted segment also came 130 ps closer to its latch instant.
- The samplers' n-well, drawn by the kit's guarded-well procedure, was 27 um2 with a tap ring, and the sampler's gate poly and contacts over it coupled GA and GB into VIN with 0.89 fF each.
- The pair outputs ran on met2 across the left half of the StrongArm to input taps off its axis, past XM more than XP.

Fix: the chains of GA and GB are wider (final stage pfet_01v8_hvt 3.5 um and nfet 1.2 um, the two before 2.9 and 2.0 um of pfet with 1.0 um nfets, first gates' nfets 1.0 and 2.0 um), with hg_segclk's n-well ring moved up to make room, which brings GA of the extracted core to 106 ps after the schematic's at tt; the segment is drawn as a cell of its own (layout/hg_segment.tcl), which hg_core places beside hg_node, so all five segments of the channel are extracted alike; the samplers' well is drawn tight round the diffusion with one tap on the spine (0.51 fF from GA into VIN); and the pair outputs rise beside the latch and run side by side on met4 to taps either side of its axis. The last change did not reduce the segments' offset: with every segment extracted the latch-input offset read 3 mV larger with it at tt and ss_hot, and it stays for its symmetry, not as a fix. With the first two changes the channel made no error at any corner (link bench, extracted hg_core and hg_segment). The extracted hold delays are 261 to 488 ps after the phase crossings over the corners, so the wake bench's fixed light edges moved from 0.27 to 0.375 ns after them, the middle of that range.

**Systematic offset of the extracted segment.** The extracted segment read +5.6 mV on the offset bench at tt against +2.1 mV for its schematic, and in the channel the latch-input differences of ones were 26 to 32 mV against 61 to 68 mV for zeros at tt, ss_cold and ss_hot; 5 of 10 mismatch samples at ss_hot made errors, all on ones. Converting groups of the extracted couplings to ground one at a time (offset bench at tt, ngspice on edited copies of the extracted netlist) left +3.1 mV without the gate lines' couplings, +3.4 mV without the hold nodes', and -0.6 and +10.4 mV without those of the A side or of the B side alone: GA puts 0.20 fF into HA against 0.12 fF from GAB (the same on the B side), and a kick on HA moves the decision about 1.3 times as far as the same kick on HB. The dummies' length (0.15 to 0.25 um) moved the offset by less than 0.5 mV. Added symmetric coupling from GAB to HA and from GBB to HB moved the offset bench's figure by -10 to -15 mV per fF over the five corners, and the channel's balance about twice as fast: with 0.30 fF the offset bench read +0.6 mV at tt and -1.6 to +1.4 mV at the other corners, but the zeros became the weak side on the link bench (ones 50.4 mV, zeros 20.2 mV at ss_cold) and 7 of 10 mismatch samples at ss_cold made errors. Fix: each dummy's gate line comes down on met3 over its hold node's strap, 0.18 fF more on each side, which puts ones and zeros within 4 mV of each other at tt and ss_cold and within 8 mV at ss_hot (link bench, extracted segments, CI run at de4f26a: 49.7 and 46.2 mV at tt, 37.0 and 35.9 mV at ss_cold, 44.2 and 51.6 mV at ss_hot; at ff_cold and ff_hot 49.2 and 32.3, 41.6 and 30.9 mV). The offset bench, whose node does not move, is left off centre by this choice; its figures are in the README.

**Well junction of the drawn segments.** Magic extracts only the area capacitance of the samplers' well on VIN, and the reference netlist of the drawn cells carries no diode. The channel (spice/hg_rx.spice) therefore carries the kit's substrate to n-well diode for each of the five segments with the drawn well's 17 um of edge and no area, so that the sidewall junction that the extraction lacks still loads VIN.

## Benches

**Node's mean still settling in the second pass.** With the segments extracted, one of ten mismatch samples of the link bench at ss_hot put the node's mean over the second pass 60.1 mV from VREF, against 50 mV. The node was still settling: in the nominal run at ss_hot its mean over successive 16 ns windows was +44 mV before the pattern (the start of the clocks moves the node about 40 mV), +84 and +62 mV over the first pass (the pattern starts with its longest runs) and +40 and +16 mV over the second, and sample 3 sat a steady 31 to 32 mV above the nominal run in every window. Fix: the link bench runs three passes and judges the bits and the node's mean over the last; the ten samples at ss_hot then read 0.2 to 29.3 mV (extracted segments, before the gate-line trim above). Each run is 38 % longer.

**Wake bench time.** The wake bench took 17 to 20 CPU-minutes a run, and its five runs, which start after the link and offset runs, set the end of the whole run. When a circuit holds XSPICE devices (here the bridges and the co-simulated sequencer), ngspice lowers the truncation tolerance trtol from 7 to 1 for the whole circuit, so the wake run at tt took 57 000 time points, 10 400 of them rejected, and 202 600 Newton iterations. Fix: the deck sets xtrtol=7, the tolerance of every other bench, lets its steps reach 100 ps, and releases pd at 18 ns instead of 50 ns, one pattern length earlier, so that the light and PH0 meet the release as before. The iterations fell to 108 700 at tt and from 179 100 to 85 700 at ss_cold, and wake_ns (398.5 ns at the five corners), data_ns (236.1, 245.7, 240.9, 236.1 and 236.1 ns at tt, ss_cold, ss_hot, ff_cold and ff_hot) and V(VC) - VREP at the end of PRE (within 0.03 mV) did not move (signoff sim on commits 96d5aa6 and 299d891, extracted segments). The link bench takes 10 ps steps for its latch-input differences (latch instant on the kickback, under Model).

**Offset bench time.** The offset bench ran twelve transients with 5 ps steps, about a minute a run, and takes 35 runs in the sign-off. With 20 ps steps the figures at tt, ss_hot and ff_hot moved by at most one step of the search (0.25 mV), the transfer by under 0.001 and the gate offset by under 0.13 mV, at a third of the time; the bench now uses 20 ps.

**Stale stimulus after a change of its options.** The link bench's light file was rebuilt only when the pattern or the generator changed, so a working tree that had built the two-pass light kept it after the bench went to three passes, and the link bench at the crossed corner ff_lv_hot read 17 errors on a light that stopped after the second pass. Fix: the light files also depend on the Makefile that holds their options.

**Synthesis hung in the stock flow.** Under a long TMPDIR, the flow's abc run in synthesis never returned, and TERM=dumb did not help. Fix: benches/seq_flow.py runs the flow with TMPDIR, TEMP and TMP unset, so the tools take the system's default folder.

**Extracted names in the link bench.** The extracted netlists are flat, and signoff translates inner probes only under an instance of the listed cell at the top of the deck, while the channel holds hg_core and hg_segment inside hg_rx. The link bench therefore probes the segments' inner nets under the extracted names (xseg_ga of hg_core, xsample_ha of hg_segment) and runs on the extracted cells only; the step bench, which reads the sink's current from its device, runs on the schematic.


**BER plot in the nominal polarity.** doc/plots.py drew every mismatch sample's BER curve and the three-sigma line in the polarity of the core without mismatch, after the model bench had moved to each sample's own worse polarity, so the plot read 40.8 uA where the bench gives 37.9 uA (model, CI run at 79d10b0). Fix: the plot takes each sample's own worse polarity, as the bench does.

**Light shorter than the run.** The stimuli of the wake bench's two light levels were first written with 13 passes of the pattern, which end at 432 ns, while the run ends at 452 ns. The last bits saw the average light with no pattern, wake_high at ss_cold found no correct stretch reaching the end of the run, and its rows were not measured (design run). Fix: every wake stimulus has 14 passes, which end at 464 ns.

**Measure results lost between runs.** In the offset bench each transient makes a new plot, and a measure's result lives in that plot, so the transfer was computed from vectors that were no longer visible. Fix: every value carried across runs is created in the constant plot before the first run.

**Sequencer outputs missing at the operating point.** d_cosim reports no output value at the operating point, so the wake bench started with HOLD low and 40 uA of light charged the node to about 45 V, from which it never recovered. Fix: a power-on pulse in the bench holds the sequencer's outputs in the power-down state until 10 ns, and the sequencer's reset and pd get real edges after time zero.

**Digital and analog node with one name.** The d_cosim output vector and the analog output of the dvalid driver were both called dvalid, and the control timing of the wake bench came out wrong. Fix: the digital node is called dval.

**Sequencer counting too fast in co-simulation.** With the whole channel around it, hg_seq reached PRE at cycle 10 instead of 14, and a ring oscillator beside the bare sequencer did the same. When ngspice rejects a time step after an input event, d_cosim sees PH0 fall back and rise again within the step, which is an extra clock edge for the Verilog. Fix: the co-simulation wrapper drops input changes closer than 0.3 ns to the last accepted one; the sequencer RTL is unchanged.

**Clamp off at the node's voltage.** An nfet clamp of 4/0.15 with its gate at VDD and its source at VREF carried 40 uA of light only with the node at 3.6 V at tt, because the body effect at 1 V of source voltage leaves almost no overdrive. Fix: transmission gates in hg_node (pfet 16/0.15 in two fingers) and hg_filter, each with a local inverter, so both cells take VDD as their first port. The node then sits 89 mV above VREF with 40 uA at ss_cold.

**Preset switch off at the slow corner.** At ss_cold the preset transmission gate in hg_comp (nfet 2/0.15, pfet 4/0.15) had almost no overdrive at 0.9 V, so Co ended PRE 116 mV below VREP and the wake bench found no settled data within 1.1 us. Fix: lvt devices, nfet 8/0.15 and pfet 16/0.35; V(VC) - VREP at the end of PRE is then -0.4 mV at ss_cold.

**Wake time set by the data-valid count alone.** wake_ns was 638.5 ns at every corner, because the data was already correct when dvalid rose at cycle 160. The bench now also prints data_ns, the time from the release to the first bit of the stretch of correct bits that lasts to the end of the run. With the first-cut segment and the light not yet aligned it read 236.1 ns at tt, ss_hot, ff_cold and ff_hot and 304.1 ns at ss_cold (schematic), where one bit of the pattern was wrong in the first two passes after LEN. D is held at 0 until LEN rises, so the 236.1 ns figure starts 2 ns before LEN. The bench ran to 1100 ns, and on a loaded machine it reached signoff's 30-minute limit at tt, ss_cold and ss_hot. Fix: VALID_CYCLE is 100, so dvalid rises 398 ns after the release, 94 ns (31 %) after the latest data time, and the run stops 40 bits after dvalid, at 484 ns.

