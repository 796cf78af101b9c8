Written by `make crossed CROSSED_CORNERS="ff_lv_hot fs_hot" WAKE_CORNERS=""` from runs on commit 80d9fde. Rerun it rather than editing this file.

# Crossed corners

The locked corners pair slow transistors with 1.62 V and high resistors and capacitors, and fast transistors with 1.98 V and low ones. Before the corners count as closed, each block's shortest bench is run once at the crossings that the supply range (1.62 to 1.98 V) and the temperature range (0 to 100 C) allow. These corners are defined in corners/crossed.toml, which includes signoff/hourglass.toml and stays out of CI. Every figure below is from the schematic, one `signoff sim` run for each bench and corner, without mismatch samples.

## Corners

| corner | process | supply, V | temperature, C | resistors and capacitors |
|---|---|---|---|---|
| ff_lv_hot | ff | 1.62 | 100 | low |
| fs_hot | fs | 1.62 | 100 | nominal |

In the kit's models, process sf makes the nMOS faster and the pMOS slower than tt, and fs the reverse, so sf sets a fast nMOS pair against slow pMOS samplers.

Not run for this file: ss_hv_hot, ss_rclow_cold, ss_rclow_hot, ff_rchigh_cold, ff_rchigh_hot, sf_cold, sf_hot, fs_cold.

## Figures

| figure | bench | unit | ff_lv_hot | fs_hot |
|---|---|---|---|---|
| bit errors on the 40-bit pattern | link | bits | 0 | 0 |
| active power | link | mW | 1.253 | 1.263 |
| smallest latch-input difference at the latch instant | link | mV | 3.681 | -3.801 |
| mean node offset from VREF | link | mV | 0.7574 | 2.528 |
| systematic input-referred offset | offset | mV | -3.125 | -4.875 |
| node-to-pair transfer | offset |  | 0.8611 | 0.8633 |
| servo phase margin | servo | deg | 80.16 | 80.92 |
| servo crossover | servo | MHz | 2.573 | 2.49 |
| power-down current | pd | uA | 0.2248 | 0.2359 |
| proper operating point (1 for yes) | pd |  | 1 | 1 |

## Limits missed

- At ff_lv_hot, the offset bench gives -3.125 mV for the systematic input-referred offset, outside the project's row offset_systematic (-1 to 1 mV).
- At fs_hot, the offset bench gives -4.875 mV for the systematic input-referred offset, outside the project's row offset_systematic (-1 to 1 mV).
- At ff_lv_hot, the offset bench gives 0.8611 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).
- At fs_hot, the offset bench gives 0.8633 for the node-to-pair transfer, outside the project's row transfer (0.9 to 1.1).

At fs_hot, the smallest latch-input difference is -3.801 mV. A bit reached the latch with the wrong sign and was decided right only through the latch's own offset.

## Wake corners

The wake bench takes 15 to 20 CPU-minutes a run, so make crossed runs it only at the corners that stress the bias and the preset most (WAKE_CORNERS). By default these are:

- sf_cold: The pMOS side of the bias and the preset is slow at 1.62 V and 0 C. The PB diode and its mirrors, the 16 x IREF feed of the replica with its series switch, and the pMOS half of the preset gate have their least overdrive here.
- fs_cold: The nMOS side is slow at 1.62 V and 0 C. The mirror bank, the replica diode and the sink need their highest gate voltage, which leaves the feed the least headroom, and the nMOS half of the preset gate conducts least at VC near VREP.
- ss_hv_hot: Both types are slow and hot, and Co and Cf are at their largest, so the servo takes up what the preset leaves over most slowly after release.

The wake bench was not run for this file.

## CPU time

CPU minutes of each run (user and system time of `signoff sim` and its ngspice), on a loaded machine.

| bench | ff_lv_hot | fs_hot |
|---|---|---|
| link | 2.05 | 1.95 |
| offset | 0.73 | 0.69 |
| servo | 0.04 | 0.04 |
| pd | 0.99 | 0.97 |

The runs took 7.5 CPU-minutes in all.
