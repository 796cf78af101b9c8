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
| PRE | input | high: the Rz-Co node is preset from the sink replica |
| LEN | input | low: latch clocks stopped, D0 to D4 forced low |
| D0 to D4 | output | demultiplexed bits; D_k carries bit 5m + k of the stream |

## Timing

Segment k holds VIN on its A sampler at kT and on its B sampler at (k + 1)T, so it decides the light that arrives between those two instants. Its latch fires at (k + 2)T, and both samplers track again from (k + 2.5)T, when PH[k] falls, until the next hold. The hold instant is the rising edge of the phase delayed through hg_clkin and hg_segclk, and the light must be aligned to it, as a clock recovery loop would align the phases. The link bench measures it on segment 0 and moves the light there. The wake bench, whose co-simulated sequencer allows only one transient, places the light at 0.27 ns, the middle of the five corners' delays.

| corner | delay from the phase crossing to GA at half supply (link, schematic) |
|---|---|
| tt | 253 ps |
| ss_cold | 356 ps |
| ss_hot | 367 ps |
| ff_cold | 189 ps |
| ff_hot | 213 ps |

These delays are from the link bench on the schematic, in the run described under Results.

D_k changes shortly after (k + 2)T, when its latch fires on the rising edge of PH[k + 2], and holds for 5T. It is captured on the falling edge of PH[k + 2] at (k + 4.5)T, which lies 2.5T from either change. No single edge captures all five outputs of one frame.

## Blocks

Leaves are xschem schematics in cells/, and the levels above are SPICE in spice/. Segment k takes PHA = PHB[k], PHB = PHB[k+1] and PHL = PHB[k+2], with indices modulo 5.

| block | ports | content |
|---|---|---|
| hg_sample | VDD VSS VIN GA GB GAB GBB VBN OUTP OUTN | two pfet_01v8 samplers (1.5/0.15, two fingers) in one n-well on VIN, a pfet_01v8 dummy (0.75/0.15) on each hold node in its own n-well on VDD, an nfet_01v8 pair (4/0.5) with cascodes, res_high_po loads of 13 kOhm, a 68 uA tail with 1 pF on the common source |
| hg_latch | VDD VSS INP INN LCK LEN D | StrongArm with 6 um2 nfet_01v8 inputs, isolation inverters, NAND SR latch forced to D = 0 while LEN is low, output NAND |
| hg_segclk | VDD VSS PHA PHB PHL LEN GA GB GAB GBB LCK | GA = PHA, GB = PHA and PHB through matched gates, GAB and GBB from the stage before, LCK = LEN and PHL |
| hg_node | VDD VIN VREF VG HOLD VSS | sink nfet_01v8 4/1, transmission-gate clamp from VIN to VREF while HOLD |
| hg_filter | VDD VIN VF VREF HOLD VSS | Rf 750 kOhm, divider 375 kOhm to VREF (k = 1/3), Cf, transmission-gate clamp from VF to VREF while HOLD |
| hg_ota | VDD VSS INP INN OUT VBN PDB | five-transistor OTA, nfet_01v8 pair (1.6/1) in weak inversion and pfet_01v8 mirror (1.5/3) in moderate inversion, about 0.3 uA of tail, output and mirror off in power-down |
| hg_comp | VDD VG VC VREP PRE PDB VSS | Rz 40 kOhm from VG to VC, Co 5.45 pF, lvt preset gate from VC to VREP while PRE, VG pulled low in power-down |
| hg_bias | VDD VSS IREF PDB PRE VBN_PAIR VBN_OTA VREP | mirror bank from IREF, four copies of the sink fed with 16 x IREF only while PRE, everything off and IREF open in power-down |
| hg_clkin | VDD VSS PH0 PH1 PH2 PH3 PH4 PDB PHB0 PHB1 PHB2 PHB3 PHB4 | one NAND-gated buffer per phase, high-Vt pull-ups |
| hg_segment | VDD VSS VIN PHA PHB PHL LEN VBN D | hg_segclk, hg_sample, hg_latch and 3 fF on each pair output |
| hg_core | VDD VSS VIN PHA PHB PHL LEN VBN D VREF VG HOLD | hg_node and segment 0, drawn in Magic (layout/hg_core.tcl) |
| hg_rx | VDD VSS VIN VREF IREF PH0 PH1 PH2 PH3 PH4 PDB HOLD PRE LEN D0 D1 D2 D3 D4 | the channel, with 20 fF on VIN, 15 fF on each phase line and 10 fF on VG |

The pair's tail is not switched, so hg_sample and hg_segclk have no TAIL port. hg_node, hg_filter and hg_comp take VDD because their clamps and pull-downs need a local inverter.

## Power-down and wake-up

In power-down the bias is off and IREF is open, the pair tails and the OTA are off, VIN and VF are clamped to VREF, VG is pulled low, every phase buffer output is low so the samplers track, and D0 to D4 are 0. The sequencer hg_seq counts cycles of PH0 after pd falls and drives the controls.

| step | cycle of PH0 after pd falls | outputs |
|---|---|---|
| power-down | | pdb 0, hold 1, pre 0, len 0, dvalid 0 |
| bias on | 2 | pdb 1 |
| preset of Co from the sink replica | 14 | pre 1 |
| clamps and preset released | 54 | hold 0, pre 0 |
| latch clocks on | 60 | len 1 |
| data valid | 100 | dvalid 1 |

When pd rises, every output takes its power-down state at once, and the sequencer's own clock stops at the next rising edge of PH0. The clock passes through an OR gate that PH0 meets first, and the gate's stop signal is a flop that only a rising edge of the gated clock can set, while PH0 is high, and that a release clears at once, so stopping the clock never makes an edge that PH0 did not make.

## Layout

hg_core is drawn in Magic by layout/hg_core.tcl from the kit's device generators, with placement and wiring by coordinates; `make layout` writes it, and `signoff run signoff/hg_core.toml` finds no DRC error in the KLayout deck or Magic's rules and a layout-versus-schematic match. The samplers are mirrored about a met2 VIN spine, with VDD shields beside it and a VDD plate above it. The pair with its cascodes and the StrongArm's input pair are common-centroid with dummies at the ends, and the two loads sit side by side between dummies. hg_node sits beside the sampling block, hg_segclk above it and the latch to the right.

| figure | value |
|---|---|
| hg_core area (bounding box, extracted layout) | 5556 um2 |
| channel area, estimate from the drawn cells | about 0.023 mm2: hg_core, four more segments at 2821 um2 each, and about 6000 um2 for Co, Cf, the OTA, the bias and the phase buffers |

The extracted hg_core carries 19.1 fF on VIN and 10.5 fF on each pair output, against the 20 fF spine and the 3 fF estimates of the schematic. The channel benches still simulate the schematic core, because with the extracted core in the link bench one schematic segment makes errors at ss_hot (signoff/pending, core_in_channel).

![hg_core layout](hg_core.png)

## Results

Figures are from the schematic with estimated wire loads (the channel simulates the schematic core), from the run of .ci/run in a clean clone on 2026-12-20 at commit a29f0e4, without mismatch unless a row says otherwise. hg_core's own figures are from its extracted layout.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| bit errors, 40-bit pattern (link) | 0 | 0 | 0 | 0 | 0 |
| active power (link), mW | 1.75 | 1.43 | 1.47 | 2.07 | 2.15 |
| C_in from the lone bits (link), fF | 400 | 386 | 402 | 401 | 408 |
| node step of a lone bit after a 5-bit run (link), mV | 17.1 | 18.3 | 17.0 | 17.1 | 16.4 |
| smallest latch-input difference at the latch instant (link), mV | 47.2 | 51.1 | 40.5 | 29.3 | 30.4 |
| latch input of a lone bit after a 5-bit run (link), mV | 93.4 | 101.4 | 84.7 | 80.0 | 73.4 |
| worst bit's held gate difference over its node step (link) | 0.45 | 0.36 | 0.42 | 0.37 | 0.39 |
| hold delay, phase crossing to GA at half supply (link), ps | 253 | 356 | 367 | 189 | 213 |
| systematic input-referred offset (offset), mV | +2.4 | +2.9 | +2.9 | +0.9 | +0.4 |
| node-to-pair transfer (offset) | 0.84 | 0.82 | 0.85 | 0.83 | 0.85 |
| gain at 0.9 V of node against 1.0 V (range), % | | -22.3 | -4.3 | | |
| wake time, release to the first correct bit with dvalid high (wake), ns | 398.5 | 398.5 | 398.5 | 398.5 | 398.5 |
| data time, release to the first bit of the correct stretch (wake), ns | 236.1 | 236.1 | 236.1 | 236.1 | 236.1 |
| servo phase margin (servo), deg | 65.4 | 60.5 | 68.4 | 66.9 | 73.4 |
| servo crossover (servo), MHz | 4.21 | 4.35 | 3.32 | 4.59 | 3.35 |

| figure with mismatch (link, 10 samples each at ss_cold and ss_hot; offset, 30 samples at tt) | value |
|---|---|
| offset sigma of one segment | 3.24 mV |
| samples with bit errors | 3 of 20 (ss_cold sample 10, ss_hot samples 5 and 6) |
| largest distance of the node's mean from VREF | 49.7 mV |

| power-down figure (pd, ff_hot, no light, phases running) | value |
|---|---|
| current, VDD plus the IREF and VREF pins | 0.33 uA |

The crossed corners of the supply and temperature ranges are in doc/crossed_corners.md (`make crossed`): no bit error at any of ten crossings, the smallest latch-input difference at least 32.2 mV and the servo's phase margin at least 56.3 degrees; the systematic offset and the transfer miss the project's rows there too.

![link bench at tt](link_tt.png)

![servo loop gain](servo_loop.png)

The plots are made by doc/plots.py (`make plots`) from the waveforms of the run above: the node and the decisions (filled: one, open: zero, red: error) on the second pass of the pattern at tt, and the servo loop gain at the five corners.
