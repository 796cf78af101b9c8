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

Every figure below is from the schematic (no layout is drawn yet), from the whole `make test` run of 2026-12-19 on commit 7264530. The worst corner is given; the datasheet has each corner.

| row of the specification | limit | figure | where | status |
|---|---|---|---|---|
| bit errors, 40-bit pattern, typical | 0 | 0 | tt | met |
| bit errors, 40-bit pattern, every corner | 0 | 0 | all five corners | met |
| bit errors, every mismatch sample at 1.62 V slow, 0 C and 100 C | 0 | 5 | ss_cold and ss_hot, sample 4 (6 of 10 samples fail) | missed, pending |
| offset sigma of one segment | 4 mV | 8.3 mV | tt, 30 samples | missed, pending |
| power-down release to the first correct bit with dvalid high | 1000 ns | 638.5 ns | all five corners | met |
| power-down current | 2 uA | 0.34 uA | ff_hot | met |
| active power | 3.5 mW | 1.49 mW | tt | met |
| servo phase margin | 50 deg | 71.5 deg | ss_cold | met |
| swing for BER 1e-12 (model) | 18 uA | | | model not built, pending |
| bathtub opening (model, stretch) | 0.25 UI | | | model not built |
| model agreement on the latch-input dv | 10 % | | | model not built, pending |
| sequencer bench, reset test, flow and slack | | | | not built, pending |

The project adds two rows of its own on the offset bench. The node-to-pair transfer is 0.84 to 0.85 at every corner against 0.9 to 1.1, and the systematic offset is -2.6 mV at ff_hot (-0.4 mV at tt) against 1 mV; both are pending.

CPU time of each bench in that run, read from its run folders (each ngspice run is single-threaded): link 19.6 min for 25 runs, offset 7.8 min for 35 runs, wake 69.3 min for 5 runs (about 14 min each), pd 0.3 min, servo under 0.1 min. The whole run took 19.5 minutes on 8 cores. A later run of .ci/run in a clean clone, on sources that differ only in bench layout and notes and give the same figures, took 27.5 minutes, with the wake bench at 104 CPU-minutes (about 21 minutes a corner), so the wake bench's time varies with the machine's load.

## Use

`make` netlists the cells and runs the link bench at tt. `make test` runs what CI runs: it builds every netlist, the sequencer and the stimuli from source, runs the unit tests of the project's measurements, runs `signoff run` on each configuration in signoff/, and prints signoff/pending.

The project needs `signoff`, the sign-off command installed on the design machines, together with the SKY130 kit under `$PDK_ROOT`, xschem, ngspice, Icarus Verilog and Python 3 with numpy and pytest. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row not met yet and every part not built yet.

## Layout of the project

| folder | content |
|---|---|
| cells/ | leaf schematics (xschem) |
| spice/ | hg_segment, hg_core and hg_rx as SPICE |
| rtl/ | hg_seq and its co-simulation wrapper |
| benches/ | ngspice decks and the scripts that read their waveforms |
| signoff/ | sign-off configuration, the specification's limits, the pending list |
| tests/ | unit tests, test inputs (cases/) and planted faults (faults/) |
| doc/ | datasheet, design review, design notes |
