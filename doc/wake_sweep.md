Written by `make wake-sweep` from runs on commit 2250d15. Rerun it rather than editing this file.

# Wake against the average photocurrent

The wake bench (benches/wake.sp) releases the channel from power-down with the light on, with the 40-bit pattern at 20 uA peak-to-peak around averages from 0.5 to 1.5 of I_nom = 4 x IREF = 40 uA. Every segment is extracted and the other blocks are schematics, as in the sign-off configuration. wake_ns runs from the release to the first correct bit with dvalid high, data_ns to the first bit of the stretch of correct bits that lasts to the end of the run, and lead_ns the time from that bit to dvalid's rise. The node's mean is taken over the pass (32 ns) before dvalid rises, against VREF.

| corner | average, uA | of I_nom | wake_ns | data_ns | lead_ns | node at dvalid, mV | run |
|---|---|---|---|---|---|---|---|
| tt | 20 | 0.5 | 398.5 | 230.5 | 167.7 | -64 | figures printed |
| tt | 30 | 0.75 | 398.5 | 230.5 | 167.7 | -59 | figures printed |
| tt | 40 | 1 | 398.5 | 230.5 | 167.7 | -54 | figures printed |
| tt | 50 | 1.25 | 398.5 | 230.5 | 167.7 | -50 | figures printed |
| tt | 60 | 1.5 | 398.5 | 230.5 | 167.7 | -46 | figures printed |
| ss_cold | 20 | 0.5 | 398.5 | 232.9 | 165.3 | -12 | figures printed |
| ss_cold | 30 | 0.75 | 398.5 | 232.9 | 165.3 | -15 | figures printed |
| ss_cold | 40 | 1 | 398.5 | 232.9 | 165.3 | -17 | figures printed |
| ss_cold | 50 | 1.25 | 398.5 | 232.9 | 165.3 | -18 | figures printed |
| ss_cold | 60 | 1.5 | 398.5 | 232.9 | 165.3 | -18 | figures printed |
| ss_hot | 20 | 0.5 | 398.5 | 232.9 | 165.3 | -55 | figures printed |
| ss_hot | 30 | 0.75 | 398.5 | 232.9 | 165.3 | -45 | figures printed |
| ss_hot | 40 | 1 | 398.5 | 232.9 | 165.3 | -42 | figures printed |
| ss_hot | 50 | 1.25 | 398.5 | 232.9 | 165.3 | -39 | figures printed |
| ss_hot | 60 | 1.5 | 398.5 | 232.9 | 165.3 | -35 | figures printed |
| ff_cold | 20 | 0.5 | 398.5 | 230.5 | 167.7 | -66 | figures printed |
| ff_cold | 30 | 0.75 | 398.5 | 230.5 | 167.7 | -58 | figures printed |
| ff_cold | 40 | 1 | 398.5 | 230.5 | 167.7 | -51 | figures printed |
| ff_cold | 50 | 1.25 | 398.5 | 230.5 | 167.7 | -46 | figures printed |
| ff_cold | 60 | 1.5 | 398.5 | 230.5 | 167.7 | -42 | figures printed |
| ff_hot | 20 | 0.5 | 398.5 | 230.5 | 167.7 | -95 | figures printed |
| ff_hot | 30 | 0.75 | 398.5 | 230.5 | 167.7 | -87 | figures printed |
| ff_hot | 40 | 1 | 398.5 | 230.5 | 167.7 | -79 | figures printed |
| ff_hot | 50 | 1.25 | 398.5 | 230.5 | 167.7 | -71 | figures printed |
| ff_hot | 60 | 1.5 | 398.5 | 230.5 | 167.7 | -63 | figures printed |

## Mismatch samples at I_nom

The wake bench with the kit's mismatch, fixed seeds, at the corners below.

| corner | sample | wake_ns | data_ns | lead_ns | node at dvalid, mV | run |
|---|---|---|---|---|---|---|
| ss_hot | 1 | 398.5 | 244.1 | 154.1 | -39 | figures printed |
| ss_hot | 2 | 398.5 | 232.9 | 165.3 | -9 | figures printed |
| ss_hot | 3 | 398.5 | 232.9 | 165.3 | -39 | figures printed |
| ss_hot | 4 | 398.5 | 232.9 | 165.3 | -25 | figures printed |
| ss_hot | 5 | 398.5 | 232.9 | 165.3 | -51 | figures printed |
