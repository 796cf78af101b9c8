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

D_k changes shortly after (k + 2)T, when its latch fires on the rising edge of PH[k + 2], and holds for 5T. It is captured on the falling edge of PH[k + 2] at (k + 4.5)T, which lies 2.5T from either change. No single edge captures all five outputs of one frame.

## Power-down and wake-up

In power-down the bias is off and IREF is open, the pair tails and the OTA are off, VIN and VF are clamped to VREF, VG is pulled low, every phase buffer output is low so the samplers track, and D0 to D4 are 0. The sequencer hg_seq counts cycles of PH0 after pd falls and drives the controls.

| step | cycle of PH0 after pd falls | outputs |
|---|---|---|
| power-down | | pdb 0, hold 1, pre 0, len 0, dvalid 0 |
| bias on | 2 | pdb 1 |
| preset of Co from the sink replica | 14 | pre 1 |
| clamps and preset released | 54 | hold 0, pre 0 |
| latch clocks on | 60 | len 1 |
| data valid | 160 | dvalid 1 |

When pd rises, dvalid and len fall at once and pdb, hold and pre follow at the next PH0 edge, after which the sequencer's own clock stops. Its clock passes through an OR gate that PH0 meets first, and the gate's enable changes only after a clock edge or asynchronously on release.

## Results

DATASHEET_TABLE
