Written by `make crossed` from runs on commit 2250d15. Rerun it rather than editing this file.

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
| active power | link | mW | 2.141 | 3.089 | 2.118 | 2.155 | 3.001 | 3.085 | 2.065 | 2.103 | 2.098 | 2.141 |
| smallest latch-input difference at the latch instant | link | mV | 36.5 | 40.97 | 33.37 | 32.38 | 42.39 | 41.23 | 20.65 | 40.05 | 49.91 | 43.09 |
| mean node offset from VREF | link | mV | 1.544 | 10.61 | 4.285 | 8.165 | 23.52 | 18.67 | 3.108 | 2.457 | 0.7931 | 3.652 |
| systematic input-referred offset | offset | mV | 1.375 | 4.125 | 4.125 | 3.375 | 1.875 | 1.375 | 4.125 | 3.125 | 2.625 | 1.625 |
| node-to-pair transfer | offset |  | 0.8271 | 0.8397 | 0.7951 | 0.8235 | 0.8348 | 0.8436 | 0.7348 | 0.8308 | 0.8303 | 0.8308 |
| servo phase margin | servo | deg | 74.75 | 71.47 | 72.61 | 76.46 | 59.03 | 67.13 | 67.66 | 73.14 | 70.28 | 75.79 |
| servo crossover | servo | MHz | 2.549 | 2.858 | 2.891 | 2.166 | 4.486 | 3.334 | 3.684 | 2.821 | 3.232 | 2.443 |
| power-down current | pd | uA | 0.2663 | 0.4534 | 0.121 | 0.2695 | 0.164 | 0.3883 | 0.1698 | 0.2635 | 0.2695 | 0.2641 |
| proper operating point (1 for yes) | pd |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| release to the first correct bit with dvalid high | wake | ns | not run | 398.5 | not run | not run | not run | not run | 398.5 | not run | 398.5 | not run |
| data right before dvalid rises | wake | ns | not run | 167.7 | not run | not run | not run | not run | 123.7 | not run | 167.7 | not run |
| node's mean over the pass before dvalid, against VREF | wake | mV | not run | -63.78 | not run | not run | not run | not run | -35.74 | not run | -33.71 | not run |
| V(VC) - VREF at the end of PRE | wake | mV | not run | 0.2699 | not run | not run | not run | not run | -11 | not run | -5.541 | not run |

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
- At ff_lv_hot, the offset bench gives 0.8271 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At ss_hv_hot, the offset bench gives 0.8397 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At ss_rclow_cold, the offset bench gives 0.7951 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At ss_rclow_hot, the offset bench gives 0.8235 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At ff_rchigh_cold, the offset bench gives 0.8348 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At ff_rchigh_hot, the offset bench gives 0.8436 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At sf_cold, the offset bench gives 0.7348 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At sf_hot, the offset bench gives 0.8308 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At fs_cold, the offset bench gives 0.8303 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At fs_hot, the offset bench gives 0.8308 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).

## Wake corners

The wake bench takes about 4 CPU-minutes a run, so make crossed runs it only at the corners that stress the preset and the acquisition most (WAKE_CORNERS). By default these are:

- sf_cold: The pMOS side is slow at 1.62 V and 0 C, where the pMOS halves of the preset and acquisition gates carry the node near VREF with the least overdrive.
- fs_cold: The nMOS side is slow at 1.62 V and 0 C. The sink needs its highest V_GS, so the acquisition starts closest to VREF, and the nMOS halves of the gates conduct least.
- ss_hv_hot: Both types are slow and hot, and Co and Cf are at their largest, so the servo takes up what the acquisition leaves over most slowly after release.

The wake bench was run for this file at sf_cold, fs_cold, ss_hv_hot.

## CPU time

CPU minutes of each run (user and system time of `signoff sim` and its ngspice), on a loaded machine.

| bench | ff_lv_hot | ss_hv_hot | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| link | 1.11 | 1.12 | 1.00 | 0.93 | 1.12 | 1.10 | 1.00 | 1.01 | 1.07 | 1.14 |
| offset | 0.17 | 0.20 | 0.21 | 0.19 | 0.20 | 0.19 | 0.17 | 0.17 | 0.17 | 0.19 |
| servo | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 | 0.03 | 0.02 | 0.02 |
| pd | 1.12 | 1.26 | 0.98 | 0.97 | 1.03 | 1.05 | 1.17 | 1.22 | 1.13 | 1.31 |
| wake | not run | 3.64 | not run | not run | not run | not run | 3.32 | not run | 3.36 | not run |

The runs took 34.2 CPU-minutes in all.
