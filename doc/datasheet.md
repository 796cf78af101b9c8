# hourglass-receiver datasheet

## Function

The photodiode current charges the input node VIN, and an NMOS sink removes the average photocurrent. Between two samples one bit period apart, the node therefore moves by (I_ph - I_sink) T / C_in, up for a one and down for a zero. Segment k samples VIN at kT and (k + 1)T of every 4 ns frame on two pMOS samplers whose n-well is tied to VIN. The two held voltages drive the gates of a resistively loaded NMOS pair that is biased all the time, and a StrongArm latch and an SR latch turn the pair's output into D_k. The servo filters the node, compares it with VREF in a weak-inversion OTA and sets the sink's gate through Rz and Co, so the node sits at VREF on average.

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | 0 to 100 C |
| bit rate | 1.25 Gb/s (T = 0.8 ns) |
| phases PH0 to PH4 | 250 MHz, PH[j] high from jT to (j + 2.5)T |
| photocurrent | 40 uA average, 20 uA peak-to-peak, DC-balanced, runs of at most five bits |
| photodiode capacitance | 150 fF |
| VREF | 1.0 V |
| IREF | 10 uA into the pin |

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V supply and ground |
| VIN | analog | input node, photodiode anode side |
| VREF | analog | node reference, 1.0 V |
| IREF | analog | 10 uA reference current into the pin; open in power-down |
| PH0 to PH4 | input | bit phases |
| PDB | input | low: bias, pair tails, OTA and phase buffers off |
| HOLD | input | high: VIN and VF clamped to VREF |
| PRE | input | high: the Rz-Co node is preset to VREF |
| ACQ | input | high: the sink is diode-connected through Co, and Rf is cut off the node |
| LEN | input | low: latch clocks stopped, D0 to D4 forced low |
| D0 to D4 | output | demultiplexed bits; D_k carries bit 5m + k of the stream. Each drives one standard-cell input, and the timing below holds for that load (the link and wake benches load it with a sky130_fd_sc_hd__buf_2) |

## Timing

Segment k holds VIN on its A sampler at kT and on its B sampler at (k + 1)T, so it decides the light that arrives between those two instants. Its latch fires at (k + 2)T, and both samplers track again from (k + 2.5)T, when PH[k] falls, until the next hold. The hold instant is the rising edge of the phase delayed through hg_clkin and hg_segclk, and the light must be aligned to it, as a clock recovery loop would align the phases. The link bench measures it on segment 0 and moves the light there. The wake bench, whose co-simulated sequencer allows only one transient, places the light 0.375 ns after the phase crossings, the middle of the five corners' delays on the extracted segments.

| corner | delay from the phase crossing to GA at half supply (link, extracted segments) |
|---|---|
| tt | 335 ps |
| ss_cold | 489 ps |
| ss_hot | 486 ps |
| ff_cold | 262 ps |
| ff_hot | 288 ps |

These delays are from the link bench in the run described under Results.

D_k changes after (k + 2)T, when its latch fires on the rising edge of PH[k + 2], late in that phase at the slow corners, and holds for 5T. The latch clock lags the phase at the pin through hg_clkin and hg_segclk, and the StrongArm latch, the SR latch and the output gate add a delay that is longest for the smallest decisions. At the slow corners the falling edge of PH[k + 2] therefore comes only just after the change, and with a heavier load on D it comes before D has settled, so that edge leaves a capture register little or no setup time. No single edge captures all five outputs of one frame.

## Blocks

Leaves are xschem schematics in cells/, and the levels above are SPICE in spice/. Segment k takes PHA = PHB[k], PHB = PHB[k+1] and PHL = PHB[k+2], with indices modulo 5.

| block | ports | content |
|---|---|---|
| hg_sample | VDD VSS VIN GA GB GAB GBB VBN OUTP OUTN | two pfet_01v8 samplers (3.0/0.15, four fingers) in one n-well on VIN, a pfet_01v8 dummy (1.5/0.15) on each hold node in its own n-well on VDD, an nfet_01v8 pair (8/0.5, two halves) with cascodes (4/0.15), res_high_po loads (0.69/30, 13 kOhm), a 68 uA tail (54/1) with 1 pF of cap_mim_m3_1 on the common source |
| hg_latch | VDD VSS INP INN LCK LEN D | StrongArm with 6 um2 nfet_01v8 inputs, isolation inverters, NAND SR latch forced to D = 0 while LEN is low, output NAND |
| hg_segclk | VDD VSS PHA PHB PHL LEN GA GB GAB GBB LCK | GA = PHA, GB = PHA and PHB through matched gates and three inverters (last stage pfet_01v8_hvt 3.5 um, nfet 1.2 um), GAB and GBB from the stage before through pass gates, LCK = LEN and PHL |
| hg_node | VDD VIN VREF VG HOLD VSS | sink nfet_01v8 4/1, transmission-gate clamp from VIN to VREF while HOLD |
| hg_filter | VDD VIN VF VREF HOLD ACQ VSS | Rf 750 kOhm behind a gate that opens while ACQ (lvt, nfet 1/0.15 and pfet 2/0.35), divider 375 kOhm to VREF (k = 1/3), Cf, transmission-gate clamp from VF to VREF while HOLD |
| hg_ota | VDD VSS INP INN OUT VBN PDB | five-transistor OTA, nfet_01v8 pair (1.6/1) in weak inversion and pfet_01v8 mirror (1.5/3) in moderate inversion, about 0.3 uA of tail, output and mirror off in power-down |
| hg_comp | VDD VIN VG VC VREF PRE ACQ PDB VSS | Rz 33 kOhm from VG to VC, Co 5.45 pF, lvt preset gate from VC to VREF while PRE, lvt acquisition gate from VIN to VC while ACQ (nfet 1/0.15 and pfet 2/0.35, at most 11.2 kOhm from 0.7 to 1.0 V), VG pulled low in power-down |
| hg_bias | VDD VSS IREF PDB VBN_PAIR VBN_OTA | mirror bank from IREF, everything off and IREF open in power-down |
| hg_clkin | VDD VSS PH0 PH1 PH2 PH3 PH4 PDB PHB0 PHB1 PHB2 PHB3 PHB4 | one NAND-gated buffer per phase, high-Vt pull-ups |
| hg_segment | VDD VSS VIN PHA PHB PHL LEN VBN D | hg_segclk, hg_sample and hg_latch, drawn in Magic (layout/hg_segment.tcl); its SPICE adds 3 fF on each pair output for runs of the schematic |
| hg_core | VDD VSS VIN PHA PHB PHL LEN VBN D VREF VG HOLD | hg_node and segment 0, drawn in Magic (layout/hg_core.tcl places hg_segment and hg_node) |
| hg_rx | VDD VSS VIN VREF IREF PH0 PH1 PH2 PH3 PH4 PDB HOLD PRE ACQ LEN D0 D1 D2 D3 D4 | the channel, with 20 fF on VIN, 15 fF on each phase line and 10 fF on VG, and the kit's substrate to n-well diode for the sidewall of each segment's sampler well (17 um of edge) |

The pair's tail is not switched, so hg_sample and hg_segclk have no TAIL port. hg_node, hg_filter and hg_comp take VDD because their clamps and pull-downs need a local inverter.

## Power-down and wake-up

In power-down the bias is off and IREF is open, the pair tails and the OTA are off, VIN and VF are clamped to VREF, VG is pulled low, every phase buffer output is low so the samplers track, and D0 to D4 are 0. The sequencer hg_seq counts cycles of PH0 after pd falls and drives the controls.

| step | cycle of PH0 after pd falls | outputs |
|---|---|---|
| power-down | | pdb 0, hold 1, pre 0, acq 0, len 0, dvalid 0 |
| bias on | 2 | pdb 1 |
| preset of Co to VREF | 4 | pre 1 |
| acquisition: node's clamp open, sink diode-connected through Co, Rf cut off | 8 | hold 0, pre 0, acq 1 |
| acquisition ends, node clamped to VREF | 50 | hold 1, acq 0 |
| clamps released | 52 | hold 0 |
| latch clocks on | 58 | len 1 |
| data valid | 100 | dvalid 1 |

The sink acquires the average photocurrent on waking, so the wake does not depend on the light's average. During the acquisition the node's clamp is open, Rf is cut off, and a gate joins VIN to VC, so the photocurrent flows only into the sink, whose gate follows VC through Rz. VC settles where the sink carries the light's average, with a time constant of (Co + C_in) / g_ms, 17 to 35 ns over 20 to 60 uA and the corners (an estimate from the sink's .op, schematic). The preset starts VC at VREF, above the sink's V_GS at any light, so the acquisition begins by discharging Co and needs no bias. When the gate opens, Co holds the sink's gate, and the node's clamp brings VIN back to VREF for two cycles before both clamps open. The sink then carries the light's average to within -0.9 to +1.5 uA, set mostly by where in the pattern the acquisition ends and by the sink's drain moving from V_GS to VREF, and the servo takes the rest out with Rz Co (doc/acquire_sweep.md). These figures hold for the reference pattern, whose running sum spans 5 bits. The error grows with the running sum of the light over the acquisition's time constant, so a DC-balanced code whose running sum spans much more than this leaves a larger error at the release, and none was run. The filter's VF rests at VREF through the divider while Rf is cut off, so the OTA is balanced when the loop closes.

When pd rises, every output takes its power-down state at once, and the sequencer's own clock stops at the next rising edge of PH0. The clock passes through an OR gate that PH0 meets first, and the gate's stop signal is a flop that only a rising edge of the gated clock can set, while PH0 is high, and that a release clears at once, so stopping the clock never makes an edge that PH0 did not make.

hg_seq is checked in Icarus against a behavioural model of the table above (benches/seq_tb.sv). The bench covers pd rising in every cycle of a wake with PH0 running and with PH0 stopped, a release with PH0 stopped, pd pulses shorter than a cycle, reset pulses and runt first edges, and a second bench (benches/seq_reset.sv) counts unknown outputs from reset onward. The block is placed and routed by the stock OpenROAD flow on sky130hd (flow/, benches/seq_flow.py). PH0 meets an or2 gate first and nothing else, and the gate's enable is timed against both edges of PH0, because it may change only while PH0 is high. The routed netlist is simulated in the pd bench as SPICE of the kit's cells (spice/hg_seq_routed.spice, written by benches/seq_netlist.py), which the seq_flow bench keeps equal to the flow's own result.

| figure | value | source |
|---|---|---|
| failed checks against the model | 0 | RTL, seq_tb |
| unknown outputs after reset | 0 | RTL, seq_tb |
| routing DRC and antenna violations | 0 | routed, seq_flow |
| worst slack at ss_100C_1v60, 5 % derate | 0.324 ns | routed, seq_flow |
| worst slack at ff_n40C_1v95, 5 % derate | 0.181 ns (hold) | routed, seq_flow |
| design area, cells besides taps and fillers | 846 um2, 75 | routed, seq_flow |

The figures are from the run described under Results, with PH0 at 4 ns and 0.2 ns of setup uncertainty.

## Layout

hg_segment and hg_core are drawn in Magic by layout/hg_segment.tcl and layout/hg_core.tcl from the kit's device generators, with placement and wiring by coordinates; `make layout` writes them, and `signoff run signoff/hg_core.toml` finds no DRC error in the KLayout deck or Magic's rules and a layout-versus-schematic match for both. The samplers are mirrored about a met2 VIN spine in one n-well drawn 0.18 um round their diffusion, with VDD shields beside the spine and a VDD plate above it. The pair with its cascodes and the StrongArm's input pair are common-centroid with dummies at the ends, and the two loads sit side by side between dummies. The pair outputs rise beside the latch and run side by side on met4 to its axis. Each dummy's gate line comes down on met3 over its hold node's strap, which adds 0.18 fF from GAB to HA and from GBB to HB and centres the ones and zeros at the latch (design notes). hg_segclk sits above the sampling block and the latch to the right; in hg_core, hg_node sits in the space that hg_segment leaves on its left.

| figure | value |
|---|---|
| hg_segment area (bounding box, extracted layout) | 5463 um2, including the space that hg_node takes in hg_core |
| hg_core area (bounding box, extracted layout) | 5556 um2 |
| channel area, estimate from the drawn cells | about 0.033 mm2: hg_core, four hg_segment as drawn, and about 6000 um2 for Co, Cf, the OTA, the bias and the phase buffers |

Every segment of the channel is simulated extracted: hg_core for segment 0 and hg_segment for segments 1 to 4, with Magic's coupling capacitances and no wire resistance; the other blocks are schematics with the estimated wire loads of hg_rx. An extracted segment carries about 10.1 fF on each pair output against the schematic's 3 fF estimate, 7 fF on each of GA and GB, and 0.51 fF from each of GA and GB into VIN.

![hg_core layout](hg_core.png)

## Model

The Python model in model/ predicts every bit of a pattern from its history. The light less the sink's current integrates on C_in, and each sampler follows the node with its tracking time constant and holds an aperture before its gate crosses half supply. A segment that re-tracks hands back its hold capacitance times the lag of what it held, and that step lands in another segment's window. The held difference reaches the latch through the node-to-latch gain, on top of the latch input of a still node. The servo takes its share of the light through the loop of g_ms, g_ota, the filter, Rz, Co and C_eff, which gives the wander after long runs. Each decision sees kT/C of the hold capacitance, shot noise of the photocurrent, the node's noise (the sink, its gate through Rz, Co and the filter, and the OTA, from .noise of the node with the servo closed, weighted as the difference of two samples a bit apart) and the pair's and the latch's input-referred noise. The last two are estimates from .noise, because ngspice has no periodic noise analysis: the pair's at its tracking operating point, and the latch's for its input pair at the start of integration, weighted over the 41 ps that the pair integrates at tt (make model on commit 79d10b0, schematic latch). The BER of a bit is the Gaussian tail of its margin against the sample's signed offset, and each sample's swing for a BER is that of the worst bit of the polarity that its own offset makes worse.

Every parameter comes from block runs at the corner and sample being judged (the model bench): the drawn core with its node held by a source gives the gain, the transfer, the hold and re-track charge and, in mismatch samples, the signed offset by bisection. The node with the servo closed gives C_eff, the loop and the node's noise. The five drawn segments on a node that light charges (the bank deck) give the latch input of a still node and the window's shares. The latch on its own gives its noise. The bank and the core's steps for the still node run without mismatch, because each deck draws its own.

Every latch-input figure, of the model's decks and of the channel, is read at the latch instant, where segment 0's LCK rises through a tenth of the supply. The latch's tail does not conduct yet, so the pair's output difference is still free of the kickback, which at LCK's half-supply crossing already pulls it down by about 1 mV per ps at ff_cold. Every run read there takes steps of at most 10 ps.

The parameters at tt and ss_hot without mismatch (model bench, the runs of `make model` on commit 79d10b0; the drawn core and segments extracted, the latch, the node and the servo's blocks as schematics):

| parameter | tt | ss_hot |
|---|---|---|
| C_in, node less four re-tracking sides, fF | 426.7 | 434.4 |
| C_eff seen by the servo, fF | 469.3 | 493.7 |
| hold capacitance seen at re-track, fF | 22.3 | 26.7 |
| tracking time constant, ps | 2.0 | 2.4 |
| A and B hold ahead of their gate crossings, ps | -13 and 80 | 29 and 81 |
| node-to-pair transfer | 0.828 | 0.836 |
| node-to-latch-input gain | 5.14 | 4.61 |
| latch input on a still node (bank), mV | -5.0 | -10.3 |
| offset, node-referred, mV | +1.48 | +2.74 |
| noise of one decision, node-referred, uV rms | 968 | 1014 |
| of which kT/C, shot, node (sink, its gate and the servo) | 737, 168, 245 | 743, 165, 248 |
| of which pair and latch (estimates from .noise) | 495, 244 | 597, 178 |

The tracking time constant sits at or near the fit's lower bound of 2 ps at every corner (2.0 to 3.5 ps, agree bench in the run described under Results), so the apertures carry the window (design notes).

The agree bench runs a short pattern on the whole channel (extracted segments) and in the model with the same corner's parameters, and compares the latch-input difference of a lone one taken by segment 0, whose parameters the model takes.

| corner | lone one, model (mV) | lone one, transistors (mV) | error (%) | transistors in 5 ps steps, change (%) |
|---|---|---|---|---|
| tt | 84.8 | 85.1 | 0.3 | 0.08 |
| ss_cold | 64.1 | 70.5 | 9.1 | 0.17 |
| ss_hot | 67.1 | 67.8 | 1.0 | 0.14 |
| ff_cold | 91.1 | 93.4 | 2.4 | 0.21 |
| ff_hot | 77.9 | 82.5 | 5.6 | 0.26 |

These are from the CI run described under Results. The channel and the model's decks run in 10 ps steps, and the last column compares the channel's lone one with a second run in 5 ps steps. The core deck steps its node 0.2 ns after A's measured crossing (design notes). The lone bit agrees within the specification's 10 % at every corner, most narrowly at ss_cold, where the window fit puts both holds about 110 ps ahead of their gate crossings. The row judges that lone one alone, and the other bits of the agree pattern are further off at ss_cold: the last bit of its 5-bit run by 18.8 %, segment 2's lone one by 18.3 % and the lone zero after the run by 24.8 %, against at most 12.7, 4.1 and 8.7 % at the other corners. Bit by bit over the 40-bit pattern without mismatch the model and the link bench differ by 10.3 mV rms and at most 29.1 mV at ss_hot (11.4 and 32.4 mV at tt), and they do not find the same worst bit. Their smallest latch inputs agree at ss_hot, 43.7 mV in the model against 44.0 mV on the link bench, while at tt the model's is 56.8 mV against 46.2 mV (make model at 79d10b0 and the CI run).

| figure (model) | value | run |
|---|---|---|
| swing for BER 1e-12, mean plus three sigmas of 30 mismatch samples, ss_hot | 37.9 uA (limit 18 uA, missed) | CI |
| swing for BER 1e-12 over those 30 samples, each in its own worse polarity | 12.4 to 34.9 uA, mean 19.2 uA, sigma 6.2 uA | CI |
| signed offset over those 30 samples | mean +3.1 mV, sigma 4.6 mV | CI |
| swing for BER 1e-12 over 30 samples of the draws before the wake's acquisition | 36.9 uA, with an offset sigma of 4.0 mV | CI at 2906775 |
| swing for BER 1e-12 without mismatch, ss_hot and tt | 16.9 and 13.8 uA | make model at 79d10b0 |
| swing for BER 1e-10 without mismatch, ss_hot and tt | 15.7 and 12.7 uA | make model at 79d10b0 |
| bathtub opening at 1e-12, 20 uA, mean less three sigmas of 12 samples, tt (stretch) | -0.31 UI (goal 0.25 UI); the samples give 0 to 0.55 UI | CI |
| bathtub opening without mismatch at 1e-12 and 1e-9, tt | 0.48 and 0.54 UI | make model at 79d10b0 |

Each sample's offset is its own, from the bisection on the drawn core with mismatch, less the still node's step from the bank, and it spreads with a sigma of 4.6 mV at ss_hot in this run, against 5.4 mV on the offset bench at tt. Each sample's swing is that of the polarity its own offset makes worse. At about 1.7 uA of swing for each mV of offset, three sigmas of offset take the swing from about 17 uA to about 38 uA. The model's BER curves are steep, so the swing for 1e-10 lies only about 1 uA below the swing for 1e-12.

Roth et al., "An Optical Interconnect Transceiver at 1550 nm Using Low-Voltage Electroabsorption Modulators Directly Integrated to CMOS" (Table I of section IV, for the front end of section III-C), quote a sensitivity of -19.4 dBm of on-off power difference at 1.2 Gb/s for an estimated BER of 1e-10 and a bit timing margin of 0.63 UI at 1e-9. At an assumed photodiode responsivity of 1 A/W, which the reference does not give, -19.4 dBm is about 11.5 uA of swing, against 12.7 uA for this channel at tt without mismatch. The timing margin compares with the model's 0.54 UI at 1e-9 and tt without mismatch. Both of this channel's figures are without mismatch, while the reference's are measured on one chip with its own detector and clock recovery.

![BER against swing at ss_hot](ber_swing.png)

![bathtub at tt](bathtub_tt.png)

![model and link bench, every bit at ss_hot](model_bits.png)

## Results

Every segment is simulated extracted (hg_core for segment 0, hg_segment for segments 1 to 4), and the other blocks are schematics with the estimated wire loads of hg_rx. The figures are from the run of .ci/run in a clean clone on 2026-12-21 at commit 79d10b0, without mismatch unless a row says otherwise. The link bench judges the last of three passes of the 40-bit pattern in 10 ps steps, and reads the latch inputs at the latch instant defined under Model.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| bit errors, 40-bit pattern (link) | 0 | 0 | 0 | 0 | 0 |
| active power (link), mW | 2.55 | 2.08 | 2.11 | 3.05 | 3.14 |
| C_in from the lone bits (link), fF | 418 | 387 | 418 | 425 | 434 |
| node step of a lone bit after a 5-bit run (link), mV | 17.0 | 18.2 | 17.2 | 16.7 | 16.4 |
| smallest latch-input difference at the latch instant, ones (link), mV | 54.0 | 39.9 | 44.0 | 59.0 | 50.0 |
| smallest latch-input difference at the latch instant, zeros (link), mV | 46.2 | 34.4 | 47.2 | 34.0 | 32.2 |
| latch input of a lone bit after a 5-bit run (link), mV | 81.1 | 68.0 | 64.4 | 83.8 | 77.4 |
| worst bit's held gate difference over its node step (link) | 0.43 | 0.29 | 0.40 | 0.48 | 0.51 |
| hold delay, phase crossing to GA at half supply (link), ps | 335 | 489 | 486 | 262 | 288 |
| systematic input-referred offset (offset, node step midway between the holds), mV | +3.4 | +4.6 | +3.6 | +1.1 | +0.6 |
| node-to-pair transfer at the latch instant (offset) | 0.78 | 0.66 | 0.79 | 0.80 | 0.84 |
| gain at 0.9 V of node against 1.0 V (range), % | | -33.5 | -11.4 | | |
| wake time, release to the first correct bit with dvalid high (wake, release at 18 ns), ns | 398.5 | 398.5 | 398.5 | 398.5 | 398.5 |
| data time, release to the first bit of the correct stretch (wake), ns | 230.5 | 232.9 | 232.9 | 230.5 | 230.5 |
| data right before dvalid rises (wake), ns | 167.7 | 165.3 | 165.3 | 167.7 | 167.7 |
| node's mean over the pass before dvalid, against VREF (wake), mV | -54 | -17 | -42 | -51 | -79 |
| V(VC) - VREF at the end of PRE (wake), mV | 0.0 | -34.6 | -22.4 | +2.3 | +2.7 |
| servo phase margin (servo), deg | 69.3 | 65.8 | 72.9 | 69.3 | 74.1 |
| servo crossover (servo), MHz | 3.41 | 3.54 | 2.67 | 3.72 | 2.72 |

| wake figure away from I_nom and with mismatch | value |
|---|---|
| light around 0.5 of I_nom at ff_hot, pattern started where the acquisition ends at its worst phase (wake_low) | wake 398.5 ns, data right 166.9 ns before dvalid, node 114 mV below VREF at dvalid |
| light around 1.5 of I_nom at ss_cold (wake_high) | wake 398.5 ns, data right 166.9 ns before dvalid |
| five mismatch samples at ss_cold, light around I_nom (wake) | wake 398.5 ns in every sample, data right 59.7 to 165.3 ns before dvalid |
| 0.5 to 1.5 of I_nom at the five corners, and five mismatch samples at ss_hot | doc/wake_sweep.md (make wake-sweep on commit 2250d15): data right 165.3 to 167.7 ns before dvalid at every level and corner, and 154.1 to 165.3 ns in the samples |

| figure with mismatch (link, 10 samples each at ss_cold and ss_hot; offset, 30 samples at tt) | value |
|---|---|
| offset sigma by device group, tt and ss_hot, 30 samples each (make offset-split on commit b3fdd39, doc/offset_split.md) | pair 3.76 and 3.89 mV, samplers 0.95 and 0.85 mV, dummies 0.94 and 0.95 mV, latch 0.93 and 0.72 mV, the rest of the segment 0.99 and 1.09 mV, all on 4.02 and 4.18 mV |
| offset sigma of one segment | 5.41 mV (4.88 mV with the offset bench's earlier step at 4.55 to 4.65 ns) |
| samples with bit errors | 5 of 20 (ss_cold samples 1, 4, 6 and 9; ss_hot sample 1), 1 or 2 bits each |
| largest distance of the node's mean from VREF | 24.2 mV |

| power-down figure (pd, ff_hot, no light, phases running) | value |
|---|---|
| current, VDD plus the IREF and VREF pins, with the routed hg_seq and its six output drivers on VDD | 0.39 uA |
| sequencer outputs in power-down | pdb, pre, acq, len and dvalid below 0.1 mV, hold at VDD |

The crossed corners of the supply and temperature ranges are in doc/crossed_corners.md (`make crossed`, runs on commit 2250d15): no bit error at any of ten crossings, the smallest latch-input difference at least 20.7 mV (sf_cold, where the slow pMOS samplers leave the lowest transfer, read then at LCK's half-supply crossing in 20 ps steps), the servo's phase margin at least 59.0 degrees (ff_rchigh_cold), and at sf_cold, fs_cold and ss_hv_hot the wake bench reads 398.5 ns with the data right 123.7 ns or more before dvalid. The systematic offset and the transfer miss the project's rows there too.

![link bench at tt](link_tt.png)

![servo loop gain](servo_loop.png)

![wake transient at tt](wake_tt.png)

![step of average photocurrent](servo_step.png)

![wake time against the average photocurrent](wake_sweep.png)

The plots are made by doc/plots.py (`make plots`) from the waveforms of the run above, of `make servo-step` and of `make wake-sweep`: the node and the decisions (filled: one, open: zero, red: error) on the last pass of the pattern at tt, the servo loop gain at the five corners, the wake transient at tt, the node's mean over a pass after a 2 uA step of average photocurrent at ff_cold and ss_hot (extracted segments, doc/servo_step.md), and the wake against the average photocurrent at the five corners. After the step the mean rises by 120 and 152 mV and is back within 10 mV of its earlier mean 373 and 591 ns after the step, both projected along the tail's time constant. The model's curves in the Model section come from the parameters that the model bench saves in the folder of each mismatch sample of the run above and of each run of `make model` without mismatch (commit 79d10b0), and the link bench's waveforms of the run above.
