# hourglass-receiver

hourglass-receiver is an optical receiver front-end macro for SKY130, built from 1.8 V devices. A photodiode current integrates on the input node, and five time-interleaved segments sample that node at the start and end of their bit, so one channel turns 1.25 Gb/s of light into five demultiplexed bits without a transimpedance amplifier. A servo sinks the average photocurrent and holds the node near 1.0 V, a mirror bank biases every block from one 10 uA reference, and a sequencer brings the channel out of power-down with a defined data-valid time. The technique follows the integrating and double-sampling front end of Roth et al., "An Optical Interconnect Transceiver at 1550 nm Using Low-Voltage Electroabsorption Modulators Directly Integrated to CMOS", section III-C.

```
 IREF ->-+------------------+ VBN_PAIR, VBN_OTA, VREP      PH0..PH4 (250 MHz, 0.8 ns apart)
         | hg_bias          |---------------------+        |
         +------------------+                     |   +----v-----+
                                                  |   | hg_clkin |<-- PDB
 photodiode                                       |   +----+-----+
 Iph, 150 fF                                      |        | PHB0..PHB4
   |      +---------------------------------------v--------v-------+
 VIN -----+ hg_segment x5: hg_segclk -> hg_sample -> hg_latch      +--> D0..D4
   |      |  (segment 0 and hg_node form the core, hg_core)        |
   |      +--------------------------------------------------------+
   +-- hg_node (sink, clamp to VREF) <-- VG <-- hg_comp (Rz, Co, preset to VREP)
   |                                              ^
   +-- hg_filter (Rf, Cf, divider, clamp) -- VF --> hg_ota --+
                                                    ^
 VREF (1.0 V) ---------------------------------------+
 hg_seq (SystemVerilog): clk = PH0, pd -> pdb, hold, pre, len, dvalid
```

## Results

The figures below are from the run of .ci/run in a clean clone on 2026-12-20 at commit 2906775; the transistor figures are the same as in the runs at 698dac3, de4f26a and 889153c, apart from the power-down current, which now includes the routed sequencer. Every segment is simulated extracted (hg_core for segment 0 with the input node, hg_segment for segments 1 to 4), and the other blocks are schematics with estimated wire loads; signoff labels such a run "on the schematic" because some cells have no layout. The worst corner is given; the datasheet has each corner.

| row of the specification | limit | figure | where | status |
|---|---|---|---|---|
| bit errors, 40-bit pattern, typical | 0 | 0 | tt | met |
| bit errors, 40-bit pattern, every corner | 0 | 0 | all five corners | met |
| bit errors, every mismatch sample at 1.62 V slow, 0 C and 100 C | 0 | 2 | ss_cold sample 10 (8 of 20 samples fail) | missed, pending |
| offset sigma of one segment | 4 mV | 3.51 mV | tt, 30 samples, extracted segment | met |
| power-down release to the first correct bit with dvalid high | 1000 ns | 398.5 ns | all five corners (data correct from 236.1 to 245.7 ns) | met |
| power-down current | 2 uA | 0.39 uA | ff_hot, with the routed sequencer and PH0 running | met |
| active power | 3.5 mW | 2.55 mW | tt | met |
| servo phase margin | 50 deg | 60.6 deg | ss_cold | met |
| swing for BER 1e-12 with three sigmas of offset (model) | 18 uA | 36.9 uA | ss_hot, mean plus three sigmas of 30 samples (15.1 uA without mismatch) | missed, pending |
| bathtub opening (model, stretch) | 0.25 UI | -0.33 UI | tt, mean less three sigmas of 12 samples (0.52 UI without mismatch) | missed, gates nothing |
| model agreement on the latch-input dv of a lone bit | 10 % | 7.2 % | ff_hot (0.07 to 7.2 % over the corners) | met |
| sequencer, failed checks against its model | 0 | 0 | RTL in Icarus | met |
| sequencer, unknown outputs after reset | 0 | 0 | RTL in Icarus | met |
| sequencer, routing DRC and antenna violations | 0 | 0 | stock flow, sky130hd | met |
| sequencer, worst slack at the slow corner, 5 % derate | 0 ns | 0.166 ns | ss_100C_1v60, routed | met |
| sequencer, worst slack at the fast corner, 5 % derate | 0 ns | 0.180 ns | ff_n40C_1v95, routed | met |

hg_segment (5463 um2) and hg_core (5556 um2) are drawn by layout/hg_segment.tcl and layout/hg_core.tcl, and `signoff run signoff/hg_core.toml` ends SIGNOFF PASS: no DRC error in either deck, a layout-versus-schematic match for both cells, its own row (no wrong decision on a 6 mV node step of either sign at tt, ss_cold and ff_hot, extracted layout) and the crossed-drains fault caught by LVS.

The project's own rows: the smallest latch-input difference of any bit is 30.9 to 46.2 mV over the corners against 11 mV (met); the node's mean over the last pass stays within 29.8 mV of VREF in every mismatch sample against 50 mV (met); the segment's gain at 0.9 V of node falls by 25.7 % at ss_cold against 10 % (pending); the transfer is 0.81 to 0.84 against 0.9 to 1.1 and the systematic offset +0.6 to +3.6 mV against 1 mV (both pending).

signoff/pending lists what is open, and CI prints it. The five rows of the specification and the project that are missed have their attempts recorded in doc/design_notes.md: errors_mismatch, transfer, offset_systematic and gain_range rest on the four segments of the attempts at the offset and mismatch rows and the budget of the changed segment, and swing_ber rests on the same four attempts, because its figure is set by the segment's offset sigma (the datasheet's model section gives the analysis).

CPU time of the whole run at 2906775 was 180.8 CPU-minutes (user and system time of .ci/run) and 30.9 minutes on 8 cores, and the run at 78a18fb, whose figures are the same, took 179.1 CPU-minutes and 27.1 minutes. signoff starts the runs in the order of the specification's rows, so the five wake runs start after the link and offset runs, and the fault runs after every row. From the span of each run's files: model 39.6 min for 42 samples (about 57 s each, of which the bank deck takes about 60 %), agree 6.9 min for 5 runs, offset 10.5 min for 35 runs, pd 4.5 min (the routed sequencer makes its operating point slow), the clamp_wide fault 4.5 min, seq_flow 2.0 min (the stock flow on two threads), range, servo and seq_tb under 1 min together. The spans of the link and wake runs include their wait in the queue, so runs of their own give their time: about 2.8 CPU-minutes a link run (25 runs) and 8.6 to 12.5 a wake run (5 runs, with xtrtol, steps up to 100 ps and the release at 18 ns, design notes). On 2 cores the whole run takes about 95 minutes.

## Use

`make` netlists the cells, draws the layouts and runs the link bench at tt on the extracted segments without mismatch samples, which took 3.1 minutes in a fresh clone on 2026-12-20 and prints the bit errors, the power, the smallest latch-input difference and the measured hold delay. `make test` runs what CI runs: it builds every netlist, the layouts of hg_segment and hg_core, the sequencer and the stimuli from source, runs the unit tests of the project's measurements, among them those of the sequencer's bench and flow scripts, runs `signoff run` on each configuration in signoff/, and prints signoff/pending.

Longer runs are make targets whose results are recorded in doc/: `make crossed` runs the short benches at the crossed corners of the specification's ranges (corners/crossed.toml, doc/crossed_corners.md), `make servo-step` applies a step of average photocurrent to the channel (doc/servo_step.md), `make wake-sweep` runs the wake bench at averages from 0.5 to 1.5 of the nominal photocurrent at the five corners and with five mismatch samples at ss_hot (doc/wake_sweep.md), and `make acquire-sweep` runs the acquire bench, the servo's blocks through a wake with the segments as a capacitor, with the acquisition ending at eight places in the pattern (doc/acquire_sweep.md). `make model` runs the model bench at tt and ss_hot and the agree bench at the five corners without mismatch, as a quick look while designing; both benches run in CI with their samples. `make seq-netlist` reruns the stock flow and rewrites spice/hg_seq_routed.spice, which the seq_flow bench compares with its own run. `make layout` writes the layouts under build/layout/, and `make layout-png` the pictures in doc/.

The project needs `signoff`, the sign-off command installed on the design machines, together with the SKY130 kit under `$PDK_ROOT`, xschem, ngspice, Magic, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` with its OpenROAD and Yosys, and Python 3 with numpy, scipy and pytest. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row not met yet and every part not built yet.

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
