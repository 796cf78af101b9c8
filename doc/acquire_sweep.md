Written by `make acquire-sweep` from runs on commit c0831da-dirty. Rerun it rather than editing this file.

# Acquisition against the pattern's phase

The acquire bench (benches/acquire.sp) takes the servo's blocks through a wake with the sequencer's timing from sources and the segments as a capacitor of the node's capacitance at the loop's frequencies. The 40-bit pattern, 20 uA peak-to-peak around the average, starts 5 bits later for each phase, so that the acquisition ends at 8 places in it. The sink's error is its current at the end of the second clamp less the light's average, the node's mean is taken over the pass (32 ns) before dvalid, against VREF, and the peak is the node's highest point while the sink acquires. Schematic, no mismatch.

| corner | average, uA | sink error at release, uA | node at dvalid, lowest, mV (phase) | node at dvalid, highest, mV (phase) | node's peak while acquiring, mV |
|---|---|---|---|---|---|
| tt | 20 | -0.15 to +0.95 | -95 (3) | +13 (2) | 865 |
| tt | 40 | -0.43 to +1.04 | -68 (3) | +26 (2) | 908 |
| tt | 60 | -0.65 to +0.97 | -46 (3) | +32 (2) | 973 |
| ss_cold | 20 | +0.18 to +0.91 | -71 (4) | -11 (2) | 871 |
| ss_cold | 40 | +0.06 to +0.96 | -49 (4) | +3 (2) | 958 |
| ss_cold | 60 | -0.22 to +0.94 | -33 (4) | +15 (2) | 1020 |
| ss_hot | 20 | +0.28 to +0.89 | -115 (4) | -35 (2) | 884 |
| ss_hot | 40 | +0.08 to +0.80 | -77 (4) | -4 (2) | 948 |
| ss_hot | 60 | -0.14 to +0.71 | -53 (4) | +13 (2) | 1023 |
| ff_cold | 20 | -0.32 to +1.11 | -98 (3) | +26 (2) | 911 |
| ff_cold | 40 | -0.63 to +1.41 | -79 (3) | +31 (2) | 937 |
| ff_cold | 60 | -0.93 to +1.55 | -63 (3) | +34 (2) | 964 |
| ff_hot | 20 | -0.09 to +1.05 | -124 (3) | +6 (2) | 919 |
| ff_hot | 40 | -0.37 to +1.22 | -102 (3) | +24 (2) | 948 |
| ff_hot | 60 | -0.63 to +1.25 | -81 (3) | +34 (2) | 977 |
