Written by `make wake-sweep` from runs on commit 701361b. Rerun it rather than editing this file.

# Wake time against the average photocurrent

The wake bench (benches/wake.sp) releases the channel from power-down with the light on, at tt, with the 40-bit pattern at 20 uA peak-to-peak around averages from 0.75 to 1.25 of I_nom = 4 x IREF = 40 uA. Every segment is extracted and the other blocks are schematics, as in the sign-off configuration. wake_ns runs from the release to the first correct bit with dvalid high, data_ns to the first bit of the stretch of correct bits that lasts to the end of the run.

| average photocurrent, uA | of I_nom | wake_ns | data_ns | run |
|---|---|---|---|---|
| 30 | 0.75 | failed | failed | the post of bench wake_30 exited with 1: wake_post: no stretch of 40 correct bits with dvalid high reaches the end of the run; see build/wake_sweep/30/spec/wake_30/tt/post.log |
| 35 | 0.875 | 402.5 | 402.5 | figures printed |
| 40 | 1 | 398.5 | 236.1 | figures printed |
| 45 | 1.12 | 398.5 | 236.1 | figures printed |
| 50 | 1.25 | failed | failed | the post of bench wake_50 exited with 1: wake_post: no stretch of 40 correct bits with dvalid high reaches the end of the run; see build/wake_sweep/50/spec/wake_50/tt/post.log |
