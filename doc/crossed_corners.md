Written by `make crossed WAKE_CORNERS=""` from runs on commit 1fbe5f2. Rerun it rather than editing this file.

# Crossed corners

The locked corners pair slow transistors with 1.62 V and high resistors and capacitors, and fast transistors with 1.98 V and low ones. Before the corners count as closed, each block's shortest bench is run once at the crossings that the supply range (1.62 to 1.98 V) and the temperature range (0 to 100 C) allow. These corners are defined in corners/crossed.toml, which includes signoff/hourglass.toml and stays out of CI. Every figure below is from the schematic, one `signoff sim` run for each bench and corner, without mismatch samples.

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
| active power | link | mW | 1.486 | 2.118 | 1.472 | 1.509 | 2.023 | 2.1 | 1.416 | 1.455 | 1.454 | 1.497 |
| smallest latch-input difference at the latch instant | link | mV | 37.91 | 38.61 | 42.82 | 32.17 | 40.93 | 42.79 | 44.08 | 37.75 | 48.86 | 38.64 |
| mean node offset from VREF | link | mV | 27.11 | 23.42 | 26.16 | 32.75 | 3.324 | 16.39 | 23.61 | 28.16 | 23.38 | 30.97 |
| systematic input-referred offset | offset | mV | 0.625 | 3.875 | 3.125 | 2.875 | 1.125 | 0.875 | 3.625 | 3.125 | 1.625 | 1.375 |
| node-to-pair transfer | offset |  | 0.8425 | 0.8532 | 0.8076 | 0.8383 | 0.8327 | 0.8491 | 0.7813 | 0.8465 | 0.8432 | 0.8493 |
| servo phase margin | servo | deg | 79.51 | 72.01 | 76.74 | 83.2 | 56.29 | 66.08 | 67.55 | 75.04 | 71.3 | 79.21 |
| servo crossover | servo | MHz | 3.161 | 3.525 | 3.598 | 2.629 | 5.497 | 4.12 | 4.609 | 3.524 | 4.029 | 3.019 |
| power-down current | pd | uA | 0.222 | 0.3766 | 0.09373 | 0.2586 | 0.2177 | 0.3343 | 0.1661 | 0.2472 | 0.2634 | 0.2334 |
| proper operating point (1 for yes) | pd |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

## Limits missed

- At ss_hv_hot, the offset bench gives 3.875 mV for the systematic input-referred offset, outside the project's row offset_systematic (-1 to 1 mV).
- At ss_rclow_cold, the offset bench gives 3.125 mV for the systematic input-referred offset, outside the project's row offset_systematic (-1 to 1 mV).
- At ss_rclow_hot, the offset bench gives 2.875 mV for the systematic input-referred offset, outside the project's row offset_systematic (-1 to 1 mV).
- At ff_rchigh_cold, the offset bench gives 1.125 mV for the systematic input-referred offset, outside the project's row offset_systematic (-1 to 1 mV).
- At sf_cold, the offset bench gives 3.625 mV for the systematic input-referred offset, outside the project's row offset_systematic (-1 to 1 mV).
- At sf_hot, the offset bench gives 3.125 mV for the systematic input-referred offset, outside the project's row offset_systematic (-1 to 1 mV).
- At fs_cold, the offset bench gives 1.625 mV for the systematic input-referred offset, outside the project's row offset_systematic (-1 to 1 mV).
- At fs_hot, the offset bench gives 1.375 mV for the systematic input-referred offset, outside the project's row offset_systematic (-1 to 1 mV).
- At ff_lv_hot, the offset bench gives 0.8425 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At ss_hv_hot, the offset bench gives 0.8532 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At ss_rclow_cold, the offset bench gives 0.8076 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At ss_rclow_hot, the offset bench gives 0.8383 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At ff_rchigh_cold, the offset bench gives 0.8327 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At ff_rchigh_hot, the offset bench gives 0.8491 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At sf_cold, the offset bench gives 0.7813 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At sf_hot, the offset bench gives 0.8465 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At fs_cold, the offset bench gives 0.8432 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At fs_hot, the offset bench gives 0.8493 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).

## Wake corners

The wake bench takes 15 to 20 CPU-minutes a run, so make crossed runs it only at the corners that stress the bias and the preset most (WAKE_CORNERS). By default these are:

- sf_cold: The pMOS side of the bias and the preset is slow at 1.62 V and 0 C. The PB diode and its mirrors, the 16 x IREF feed of the replica with its series switch, and the pMOS half of the preset gate have their least overdrive here.
- fs_cold: The nMOS side is slow at 1.62 V and 0 C. The mirror bank, the replica diode and the sink need their highest gate voltage, which leaves the feed the least headroom, and the nMOS half of the preset gate conducts least at VC near VREP.
- ss_hv_hot: Both types are slow and hot, and Co and Cf are at their largest, so the servo takes up what the preset leaves over most slowly after release.

The wake bench was not run for this file.

## CPU time

CPU minutes of each run (user and system time of `signoff sim` and its ngspice), on a loaded machine.

| bench | ff_lv_hot | ss_hv_hot | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| link | 1.51 | 1.51 | 1.60 | 1.57 | 1.85 | 1.63 | 1.77 | 1.64 | 1.74 | 1.78 |
| offset | 0.66 | 0.70 | 0.74 | 0.69 | 0.71 | 0.70 | 0.73 | 0.67 | 0.70 | 0.70 |
| servo | 0.04 | 0.04 | 0.04 | 0.04 | 0.05 | 0.04 | 0.05 | 0.05 | 0.05 | 0.04 |
| pd | 1.15 | 1.18 | 1.17 | 1.11 | 1.24 | 1.19 | 1.11 | 1.12 | 1.09 | 1.13 |

The runs took 35.5 CPU-minutes in all.
