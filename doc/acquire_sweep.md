Written by `make acquire-sweep` from runs on commit 58b84fd. Rerun it rather than editing this file.

# Acquisition against the pattern's phase

The acquire bench (benches/acquire.sp) takes the servo's blocks through a wake with the sequencer's timing from sources and the segments as a capacitor of the node's capacitance at the loop's frequencies. The 40-bit pattern, 20 uA peak-to-peak around the average, starts 5 bits later for each phase, so that the acquisition ends at 8 places in it. The sink's error is its current at the end of the second clamp less the light's average, the node's mean is taken over the pass (32 ns) before dvalid, against VREF, and the peak is the node's highest point while the sink acquires. Schematic, no mismatch.

| corner | average, uA | sink error at release, uA | node at dvalid, lowest, mV (phase) | node at dvalid, highest, mV (phase) | node's peak while acquiring, mV |
|---|---|---|---|---|---|
| tt | 20 | -0.11 to +0.90 | -69 (3) | +9 (2) | 868 |
| tt | 40 | -0.37 to +0.95 | -41 (3) | +18 (2) | 910 |
| tt | 60 | -0.56 to +0.92 | -27 (4) | +22 (2) | 971 |
| ss_cold | 20 | +0.23 to +0.86 | -46 (4) | -9 (2) | 862 |
| ss_cold | 40 | +0.12 to +0.91 | -28 (4) | +2 (6) | 950 |
| ss_cold | 60 | -0.14 to +0.91 | -18 (4) | +11 (6) | 1013 |
| ss_hot | 20 | +0.34 to +0.88 | -99 (4) | -32 (2) | 891 |
| ss_hot | 40 | +0.15 to +0.78 | -54 (4) | -6 (2) | 951 |
| ss_hot | 60 | -0.06 to +0.69 | -34 (4) | +7 (2) | 1016 |
| ff_cold | 20 | -0.31 to +1.07 | -69 (3) | +16 (2) | 914 |
| ff_cold | 40 | -0.62 to +1.35 | -48 (3) | +19 (2) | 939 |
| ff_cold | 60 | -0.91 to +1.47 | -38 (3) | +23 (2) | 965 |
| ff_hot | 20 | -0.08 to +1.02 | -102 (3) | +1 (2) | 923 |
| ff_hot | 40 | -0.35 to +1.17 | -72 (3) | +15 (2) | 951 |
| ff_hot | 60 | -0.61 to +1.18 | -54 (3) | +22 (2) | 978 |
