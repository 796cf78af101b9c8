# hourglass-receiver

hourglass-receiver is an optical receiver front-end macro for SKY130, built from 1.8 V devices. A photodiode current integrates on the input node, and five time-interleaved segments sample that node at the start and end of their bit, so one channel turns 1.25 Gb/s of light into five demultiplexed bits without a transimpedance amplifier. A servo sinks the average photocurrent and holds the node near 1.0 V, a mirror bank biases every block from one 10 uA reference, and a sequencer brings the channel out of power-down with a defined data-valid time. On waking, the sink acquires the average photocurrent while diode-connected through its compensation capacitor, so the wake holds over the light's range. The technique follows the integrating and double-sampling front end of Roth et al., "An Optical Interconnect Transceiver at 1550 nm Using Low-Voltage Electroabsorption Modulators Directly Integrated to CMOS", section III-C.

```
 IREF ->-+------------------+ VBN_PAIR, VBN_OTA            PH0..PH4 (250 MHz, 0.8 ns apart)
         | hg_bias          |---------------------+        |
         +------------------+                     |   +----v-----+
                                                  |   | hg_clkin |<-- PDB
 photodiode                                       |   +----+-----+
 Iph, 150 fF                                      |        | PHB0..PHB4
   |      +---------------------------------------v--------v-------+
 VIN -----+ hg_segment x5: hg_segclk -> hg_sample -> hg_latch      +--> D0..D4
   |      |  (segment 0 and hg_node form the core, hg_core)        |
   |      +--------------------------------------------------------+
   +-- hg_node (sink, clamp to VREF) <-- VG <-- hg_comp (Rz, Co, preset to VREF, VIN to Co in ACQ)
   |                                              ^
   +-- hg_filter (Rf, Cf, divider, clamp) -- VF --> hg_ota --+
                                                    ^
 VREF (1.0 V) ---------------------------------------+
 hg_seq (SystemVerilog): clk = PH0, pd -> pdb, hold, pre, acq, len, dvalid
```

## Results

The figures below are from the run of .ci/run in a clean clone on 2026-12-21 at commit 79d10b0. Every segment is simulated extracted (hg_core for segment 0 with the input node, hg_segment for segments 1 to 4), and the other blocks are schematics with estimated wire loads; signoff labels such a run "on the schematic" because some cells have no layout. The worst corner is given; the datasheet has each corner. The wake's acquisition changed hg_bias, hg_comp and hg_filter, so every fixed-seed mismatch sample draws differently from the runs before it (design notes, offset sigma within the sampling error).

| row of the specification | limit | figure | where | status |
|---|---|---|---|---|
| bit errors, 40-bit pattern, typical | 0 | 0 | tt | met |
| bit errors, 40-bit pattern, every corner | 0 | 0 | all five corners | met |
| bit errors, every mismatch sample at 1.62 V slow, 0 C and 100 C | 0 | 2 | ss_cold sample 1 (5 of 20 samples fail) | missed, pending |
| offset sigma of one segment | 4 mV | 5.41 mV | tt, 30 samples, extracted segment, node step midway between the holds (4.88 mV with the earlier step) | missed, pending |
| power-down release to the first correct bit with dvalid high | 1000 ns | 398.5 ns | all five corners (data correct from 230.5 to 232.9 ns) | met |
| power-down current | 2 uA | 0.39 uA | ff_hot, with the routed sequencer and PH0 running | met |
| active power | 3.5 mW | 2.55 mW | tt | met |
| servo phase margin | 50 deg | 65.8 deg | ss_cold | met |
| swing for BER 1e-12 with three sigmas of offset (model) | 18 uA | 37.9 uA | ss_hot, mean plus three sigmas of 30 samples (16.9 uA without mismatch, make model at 79d10b0) | missed, pending |
| bathtub opening (model, stretch) | 0.25 UI | -0.31 UI | tt, mean less three sigmas of 12 samples | missed, gates nothing |
| model agreement on the latch-input dv of a lone bit | 10 % | 9.1 % | ss_cold (0.3 to 9.1 % over the corners, channel and model read at the latch instant in 10 ps steps) | met |
| sequencer, failed checks against its model | 0 | 0 | RTL in Icarus | met |
| sequencer, unknown outputs after reset | 0 | 0 | RTL in Icarus | met |
| sequencer, routing DRC and antenna violations | 0 | 0 | stock flow, sky130hd | met |
| sequencer, worst slack at the slow corner, 5 % derate | 0 ns | 0.324 ns | ss_100C_1v60, routed | met |
| sequencer, worst slack at the fast corner, 5 % derate | 0 ns | 0.181 ns | ff_n40C_1v95, routed | met |

hg_segment (5463 um2) and hg_core (5556 um2) are drawn by layout/hg_segment.tcl and layout/hg_core.tcl, and `signoff run signoff/hg_core.toml` ends SIGNOFF PASS: no DRC error in either deck, a layout-versus-schematic match for both cells, its own row (no wrong decision on a 6 mV node step of either sign at tt, ss_cold and ff_hot, extracted layout) and the crossed-drains fault caught by LVS.

The project's own rows: the smallest latch-input difference of any bit is 32.2 to 46.2 mV over the corners against 11 mV (met); halving the agree bench's step moves the channel's lone one by 0.08 to 0.26 % against 1 % (met); the node's mean over the last pass stays within 24.2 mV of VREF in every mismatch sample against 50 mV (met); on waking the data is right 165.3 to 167.7 ns before dvalid rises at the five corners and at least 59.7 ns before it in five mismatch samples at ss_cold, against 40 ns, and with the light around 0.5 of I_nom at ff_hot and 1.5 of I_nom at ss_cold the wake reads 398.5 ns with the data right 166.9 ns before dvalid (all met); the segment's gain at 0.9 V of node falls by 33.5 % at ss_cold against 10 % (pending); the transfer is 0.66 to 0.84 against 0.9 to 1.1 and the systematic offset +0.6 to +4.6 mV against 1 mV (both pending), all three with the node step midway between the holds.

signoff/pending lists what is open, and CI prints it. The six rows of the specification and the project that are missed have their attempts recorded in doc/design_notes.md: errors_mismatch, offset_sigma, transfer, offset_systematic and gain_range rest on the five attempts at the offset and mismatch rows, the fifth being the pair's offset stored in every frame, which was drawn and failed extracted, and swing_ber rests on the same five attempts, because its figure is set by the segment's offset sigma (the budget of the swing row in the design notes, and the datasheet's model section).

CPU time of the whole run at 79d10b0 was 398.6 CPU-minutes (user and system time of .ci/run) and 66.0 minutes on 8 cores, on a machine (2.0 GHz Xeon) that runs the benches about 4.1 times slower than the machine of the run at 49f541e, which took 75.9 CPU-minutes and 11.9 minutes. The link, model and agree benches as they were before the change (commit 051bd47), run at one corner each beside those of 79d10b0 on the same machine, took 184, 85 and 136 s against 264, 122 and 289 s, so the 10 ps steps at the latch instant and the agree bench's run at half the step add about 85 of the 398.6 CPU-minutes (the agree bench runs again in the clamp_wide fault). On the earlier machine the whole run would take about 96 CPU-minutes, or about 50 minutes on 2 cores. On 2 cores of the machine of this run it would take about 200 minutes, and with the benches before the change about 160 minutes. The time of each bench, from the span of its runs' files in the run at 79d10b0:

| bench | runs | minutes, all runs | minutes, one run |
|---|---|---|---|
| wake (five corners, five samples at ss_cold) | 10 | 122.2 | 10.5 to 14.5 |
| link (five corners, ten samples each at ss_cold and ss_hot) | 25 | 103.2 | 3.3 to 5.0 |
| model (tt, ss_hot, 30 samples at ss_hot, 12 at tt) | 42 | 79.1 | 1.6 to 2.2 |
| agree (the channel in 10 ps steps, and again in 5 ps steps up to the lone one) | 5 | 25.0 | 4.8 to 5.2 |
| wake_low and wake_high | 2 | 24.9 | 11.3 to 13.6 |
| offset (five corners, 30 samples at tt) | 35 | 12.9 | 0.3 to 0.4 |
| pd, seq_flow | 2 | 7.6 | 2.7 to 4.9 |
| range, servo, seq_tb | 8 | 1.0 | |

The three faults of the channel took 768 s of wall time.

## Use

`make` netlists the cells, draws the layouts and runs the link bench at tt on the extracted segments without mismatch samples, which took 264 s on the machine of the run above (2026-12-21, the build not counted), and prints the bit errors, the power, the smallest latch-input difference and the measured hold delay. `make test` runs what CI runs: it builds every netlist, the layouts of hg_segment and hg_core, the sequencer and the stimuli from source, runs the unit tests of the project's measurements, among them those of the sequencer's bench and flow scripts, runs `signoff run` on each configuration in signoff/, and prints signoff/pending.

Longer runs are make targets whose results are recorded in doc/: `make crossed` runs the short benches at the crossed corners of the specification's ranges (corners/crossed.toml, doc/crossed_corners.md), `make servo-step` applies a step of average photocurrent to the channel (doc/servo_step.md), `make wake-sweep` runs the wake bench at averages from 0.5 to 1.5 of the nominal photocurrent at the five corners and with five mismatch samples at ss_hot (doc/wake_sweep.md), `make acquire-sweep` runs the acquire bench, the servo's blocks through a wake with the segments as a capacitor, with the acquisition ending at eight places in the pattern (doc/acquire_sweep.md), and `make offset-split` runs the offset bench with the kit's mismatch on one device group of the extracted segment at a time, 30 samples each at tt and ss_hot (doc/offset_split.md, about 1.3 CPU-hours). `make model` runs the model bench at tt and ss_hot and the agree bench at the five corners without mismatch, as a quick look while designing; both benches run in CI with their samples. `make seq-netlist` reruns the stock flow and rewrites spice/hg_seq_routed.spice, which the seq_flow bench compares with its own run. `make layout` writes the layouts under build/layout/, and `make layout-png` the pictures in doc/.

The project needs `signoff`, the sign-off command installed on the design machines, together with the SKY130 kit under `$PDK_ROOT`, xschem, ngspice, Magic, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` with its OpenROAD and Yosys, and Python 3 with numpy, scipy and pytest (matplotlib for `make plots`). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row not met yet and every part not built yet.

## Layout of the project

| folder | content |
|---|---|
| cells/ | leaf schematics (xschem) |
| spice/ | hg_segment, hg_core and hg_rx as SPICE, and the routed hg_seq on the kit's cells, generated by benches/seq_netlist.py |
| rtl/ | hg_seq and its co-simulation wrapper |
| layout/ | Magic scripts of hg_core, hg_segment and their blocks |
| flow/ | the sequencer's configuration and constraints for the stock OpenROAD flow, and its timing session |
| model/ | the Python model of the channel, its block decks and its two benches (model, agree) |
| benches/ | ngspice decks and the scripts that read their waveforms |
| signoff/ | sign-off configurations of the channel and of hg_core, the specification's limits, the pending list |
| corners/ | the crossed corners, outside CI |
| tests/ | unit tests, test inputs (cases/) and planted faults (faults/) |
| doc/ | datasheet, design review, design notes |
