Written by `make crossed` from runs on commit de4f26a. Rerun it rather than editing this file.

# Crossed corners

The locked corners pair slow transistors with 1.62 V and high resistors and capacitors, and fast transistors with 1.98 V and low ones. Before the corners count as closed, each block's shortest bench is run once at the crossings that the supply range (1.62 to 1.98 V) and the temperature range (0 to 100 C) allow. These corners are defined in corners/crossed.toml, which includes signoff/hourglass.toml and stays out of CI. Every figure below is from one `signoff sim` run for each bench and corner, without mismatch samples, with the cells that signoff/hourglass.toml lists with a layout simulated extracted and the others as schematics (signoff's netlist label for these runs: schematic).

## Corners

| corner | process | supply, V | temperature, C | resistors and capacitors |
|---|---|---|---|---|
| ff_lv_hot | ff | 1.62 | 100 | low |
| ss_hv_hot | ss | 1.98 | 100 | high |
| ss_rclow_cold | ss | 1.62 | 0 | low |
| ss_rclow_hot | ss | 1.62 | 100 | low |
| ff_rchigh_cold | ff | 1.98 | 0 | high |
| ff_rchigh_hot | ff | 1.98 | 100 | high |
| sf_cold | sf | 1.62 | 0 | nominal |
| sf_hot | sf | 1.62 | 100 | nominal |
| fs_cold | fs | 1.62 | 0 | nominal |
| fs_hot | fs | 1.62 | 100 | nominal |

In the kit's models, process sf makes the nMOS faster and the pMOS slower than tt, and fs the reverse, so sf sets a fast nMOS pair against slow pMOS samplers.

## Figures

| figure | bench | unit | ff_lv_hot | ss_hv_hot | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| bit errors on the 40-bit pattern | link | bits | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| active power | link | mW | 2.14 | 3.088 | 2.118 | 2.154 | 3.003 | 3.085 | 2.066 | 2.103 | 2.098 | 2.14 |
| smallest latch-input difference at the latch instant | link | mV | 36.58 | 43.53 | 31.62 | 34 | 42.26 | 41.04 | 18.24 | 42.02 | 49.86 | 43.59 |
| mean node offset from VREF | link | mV | 3.211 | 17.51 | 0.362 | 3.209 | 26.56 | 25.11 | 0.4337 | 2.918 | 5.37 | 2.085 |
| systematic input-referred offset | offset | mV | 1.375 | 4.125 | 4.125 | 3.375 | 1.875 | 1.375 | 4.125 | 3.125 | 2.625 | 1.625 |
| node-to-pair transfer | offset |  | 0.8272 | 0.8397 | 0.7951 | 0.8235 | 0.8348 | 0.8436 | 0.7348 | 0.8308 | 0.8304 | 0.8308 |
| servo phase margin | servo | deg | 74.48 | 66.77 | 72.07 | 77.51 | 52.83 | 61.67 | 63.67 | 70.13 | 66.8 | 73.52 |
| servo crossover | servo | MHz | 3.131 | 3.52 | 3.547 | 2.652 | 5.396 | 4.072 | 4.516 | 3.492 | 3.97 | 3.028 |
| power-down current | pd | uA | 0.2272 | 0.4715 | 0.08765 | 0.2592 | 0.2192 | 0.3456 | 0.1664 | 0.2503 | 0.264 | 0.2352 |
| proper operating point (1 for yes) | pd |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| release to the first correct bit with dvalid high | wake | ns | not run | 398.5 | not run | not run | not run | not run | 398.5 | not run | 398.5 | not run |
| V(VC) - VREP at the end of PRE | wake | mV | not run | -0.1287 | not run | not run | not run | not run | -0.3739 | not run | -0.3861 | not run |

## Limits missed

- At ff_lv_hot, the offset bench gives 1.375 mV for the systematic input-referred offset, outside the project's row offset_systematic (-1 to 1 mV).
- At ss_hv_hot, the offset bench gives 4.125 mV for the systematic input-referred offset, outside the project's row offset_systematic (-1 to 1 mV).
- At ss_rclow_cold, the offset bench gives 4.125 mV for the systematic input-referred offset, outside the project's row offset_systematic (-1 to 1 mV).
- At ss_rclow_hot, the offset bench gives 3.375 mV for the systematic input-referred offset, outside the project's row offset_systematic (-1 to 1 mV).
- At ff_rchigh_cold, the offset bench gives 1.875 mV for the systematic input-referred offset, outside the project's row offset_systematic (-1 to 1 mV).
- At ff_rchigh_hot, the offset bench gives 1.375 mV for the systematic input-referred offset, outside the project's row offset_systematic (-1 to 1 mV).
- At sf_cold, the offset bench gives 4.125 mV for the systematic input-referred offset, outside the project's row offset_systematic (-1 to 1 mV).
- At sf_hot, the offset bench gives 3.125 mV for the systematic input-referred offset, outside the project's row offset_systematic (-1 to 1 mV).
- At fs_cold, the offset bench gives 2.625 mV for the systematic input-referred offset, outside the project's row offset_systematic (-1 to 1 mV).
- At fs_hot, the offset bench gives 1.625 mV for the systematic input-referred offset, outside the project's row offset_systematic (-1 to 1 mV).
- At ff_lv_hot, the offset bench gives 0.8272 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At ss_hv_hot, the offset bench gives 0.8397 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At ss_rclow_cold, the offset bench gives 0.7951 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At ss_rclow_hot, the offset bench gives 0.8235 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At ff_rchigh_cold, the offset bench gives 0.8348 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At ff_rchigh_hot, the offset bench gives 0.8436 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At sf_cold, the offset bench gives 0.7348 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At sf_hot, the offset bench gives 0.8308 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At fs_cold, the offset bench gives 0.8304 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At fs_hot, the offset bench gives 0.8308 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).

## Wake corners

The wake bench takes 15 to 20 CPU-minutes a run, so make crossed runs it only at the corners that stress the bias and the preset most (WAKE_CORNERS). By default these are:

- sf_cold: The pMOS side of the bias and the preset is slow at 1.62 V and 0 C. The PB diode and its mirrors, the 16 x IREF feed of the replica with its series switch, and the pMOS half of the preset gate have their least overdrive here.
- fs_cold: The nMOS side is slow at 1.62 V and 0 C. The mirror bank, the replica diode and the sink need their highest gate voltage, which leaves the feed the least headroom, and the nMOS half of the preset gate conducts least at VC near VREP.
- ss_hv_hot: Both types are slow and hot, and Co and Cf are at their largest, so the servo takes up what the preset leaves over most slowly after release.

The wake bench was run for this file at sf_cold, fs_cold, ss_hv_hot.

## CPU time

CPU minutes of each run (user and system time of `signoff sim` and its ngspice), on a loaded machine.

| bench | ff_lv_hot | ss_hv_hot | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| link | 3.02 | 3.00 | 2.90 | 2.78 | 3.07 | 2.26 | 2.33 | 2.51 | 2.63 | 2.70 |
| offset | 0.41 | 0.41 | 0.43 | 0.41 | 0.44 | 0.43 | 0.44 | 0.43 | 0.43 | 0.43 |
| servo | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 |
| pd | 1.63 | 1.67 | 1.58 | 1.50 | 1.50 | 1.57 | 1.39 | 1.47 | 1.32 | 1.41 |
| wake | not run | 19.38 | not run | not run | not run | not run | 17.66 | not run | 17.77 | not run |

The runs took 101.7 CPU-minutes in all.
