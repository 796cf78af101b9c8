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

The figures below are from the schematic of the channel and, where a row says so, the extracted layout of hg_core, from the run of .ci/run in a clean clone on 2026-12-20 at commit a29f0e4. The worst corner is given; the datasheet has each corner.

| row of the specification | limit | figure | where | status |
|---|---|---|---|---|
| bit errors, 40-bit pattern, typical | 0 | 0 | tt | met |
| bit errors, 40-bit pattern, every corner | 0 | 0 | all five corners | met |
| bit errors, every mismatch sample at 1.62 V slow, 0 C and 100 C | 0 | 2 | ss_hot sample 6 (3 of 20 samples fail) | missed, pending |
| offset sigma of one segment | 4 mV | 3.24 mV | tt, 30 samples, schematic core | met on the schematic |
| power-down release to the first correct bit with dvalid high | 1000 ns | 398.5 ns | all five corners (data correct from 236.1 ns) | met |
| power-down current | 2 uA | 0.33 uA | ff_hot | met |
| active power | 3.5 mW | 1.75 mW | tt | met |
| servo phase margin | 50 deg | 60.5 deg | ss_cold | met |
| swing for BER 1e-12 (model) | 18 uA | | | model not built, pending |
| bathtub opening (model, stretch) | 0.25 UI | | | model not built |
| model agreement on the latch-input dv | 10 % | | | model not built, pending |
| sequencer bench, reset test, flow and slack | | | | not built, pending |

hg_core is drawn (layout/hg_core.tcl, 5556 um2) and `signoff run signoff/hg_core.toml` ends SIGNOFF PASS: no DRC error in either deck, a layout-versus-schematic match, its own row (no wrong decision on a 6 mV node step of either sign at tt, ss_cold and ff_hot, extracted layout) and the crossed-drains fault caught by LVS. The channel's configuration still simulates the schematic core, because with the extracted core one schematic segment makes errors at ss_hot (signoff/pending, core_in_channel).

The project's own rows: the smallest latch-input difference of any bit is 29.3 to 51.1 mV over the corners against 11 mV (met); the node's mean stays within 49.7 mV of VREF in every mismatch sample against 50 mV (met, with about 30 mV of it the loop still settling from the start of the run); the segment's gain at 0.9 V of node falls by 22.3 % at ss_cold against 10 % (pending); the transfer is 0.82 to 0.85 against 0.9 to 1.1 and the systematic offset +2.4 to +2.9 mV against 1 mV (both pending).

CPU time of each bench in that run, from the start and end of each run's files (each ngspice run is single-threaded): link 43.6 min for 25 runs, offset 21.5 min for 35 runs, wake 81.6 min for 5 runs (about 16 min each, with the light at a fixed phase and the run stopped 40 bits after dvalid), pd 0.7 min, range 0.4 min, servo 0.1 min, and hg_core's configuration with its layout fault about 1 min; 148 CPU-minutes in all, and 27.3 minutes on 8 cores. On 2 cores the same work takes about 75 minutes.

## Use

`make` netlists the cells and runs the link bench at tt without mismatch samples, which took 1.4 minutes in a fresh clone on 2026-12-20 and prints the bit errors, the power, the smallest latch-input difference and the measured hold delay. `make test` runs what CI runs: it builds every netlist, the layout of hg_core, the sequencer and the stimuli from source, runs the unit tests of the project's measurements and the sequencer's directed testbench, runs `signoff run` on each configuration in signoff/, and prints signoff/pending.

Longer runs are make targets whose results are recorded in doc/: `make crossed` runs the short benches at the crossed corners of the specification's ranges (corners/crossed.toml, doc/crossed_corners.md), and `make servo-step` applies a step of average photocurrent to the channel (doc/servo_step.md). `make layout` writes the layouts under build/layout/, and `make layout-png` the pictures in doc/.

The project needs `signoff`, the sign-off command installed on the design machines, together with the SKY130 kit under `$PDK_ROOT`, xschem, ngspice, Magic, Icarus Verilog and Python 3 with numpy and pytest. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row not met yet and every part not built yet.

## Layout of the project

| folder | content |
|---|---|
| cells/ | leaf schematics (xschem) |
| spice/ | hg_segment, hg_core and hg_rx as SPICE |
| rtl/ | hg_seq and its co-simulation wrapper |
| layout/ | Magic scripts of hg_core and its blocks |
| benches/ | ngspice decks and the scripts that read their waveforms |
| signoff/ | sign-off configurations of the channel and of hg_core, the specification's limits, the pending list |
| corners/ | the crossed corners, outside CI |
| tests/ | unit tests, test inputs (cases/) and planted faults (faults/) |
| doc/ | datasheet, design review, design notes |
