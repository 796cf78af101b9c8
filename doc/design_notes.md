# Design notes

Each entry is a failure met while the channel was designed, with its cause and its fix. Figures are from the schematic, from design runs of the project's benches or of block testbenches that are not part of the project, at the corner named (tt where none is).

## Segment front end

**Switched tail loses the held signal.** With the pair cut off at both hold instants and the tail switched on after B held, the node-to-pair transfer was 0.35 to 0.46 at tt. The gate capacitance of a 6 um2 nfet_01v8 is about 11 fF cut off and 30 to 40 fF conducting, so the held charge difference spreads over the larger value. The channel charge also came from the floating gates, whose common mode fell from 1.0 V to 0.62 V, and the tail left saturation. A weak-inversion pair, a small standing bleed and extra fixed hold capacitance (50 and 150 fF) were tried and gave 0.24 to 0.56. Fix: the tail switch was removed and the pair runs all the time, so the hold and decision capacitances are equal.

**Errors at the corners.** With the pair always on and 1 pF of cap_mim_m3_1 on its common source, the link bench made no error at tt and ss_hot but 2, 12 and 15 errors at ss_cold, ff_cold and ff_hot. The node steps were right. The latch inputs carried a pattern-dependent offset, and the offset bench read a systematic offset of -30 to +12 mV over the corners. The three causes below were found and fixed, after which the link bench makes no error at any corner.

**Latch precharge kicks the held gates.** When the StrongArm precharges, its tail rises through the input pair and drives the pair outputs to about 2.1 V, and they settle over 0.7 ns. A and B were held at different points of that settling through the pair's Cgd. Holding LEN low removed 4.4 mV of the 3.5 mV hold-node offset at tt. Fix: cascodes on the pair drains, which also remove most of the Miller charge.

**Dummy channel couples the held gate to the node.** A dummy with its body on the node coupled the held gate to VIN (0.075 of a node step at 10 GHz). Fix: dummies in their own n-well on VDD, widened from 0.75 to 1.0 um to make up for the body effect. A dummy with its body on its own hold node was rejected, because its gate-to-body capacitance put GAB's whole swing on the hold node.

**Late dummy edge.** GAB and GBB came one inverter after GA and GB, so the held node spiked by 40 to 80 mV before the dummy absorbed the charge, and B's spike was still in the pair output when the latch fired. Fix: GAB and GBB are taken from the stage before GA and GB through an always-on pass gate, so they switch with the samplers.

**Slow sampler.** A 0.84 um sampler tracked with a 228 ps time constant. Fix: 1.5 um in two fingers with the hold node on the shared middle drain, 133 ps, and half the hold node's junction to the node's well.

**Offset sigma twice the limit.** The offset bench reads 8.3 mV over 30 mismatch samples at tt against 4 mV, and 6 of 10 mismatch samples of the link bench make errors at ss_cold and ss_hot. Shifting one device at a time by the kit's own mismatch term, and running the kit's mismatch on one group at a time, splits it into the pair (5.5 mV), the dummies (4.7 mV), the samplers (2.9 mV) and the latch's cross-coupled nfets (1.7 mV); the rest adds under 1 mV. The dummies are lvt devices of 0.35 um2, and their injected charge lands on about 18 fF. Not fixed yet: standard-Vt dummies cut their share to 1.6 mV but move the systematic offset to +6.4 mV, and a 4x pair reaches about 4.5 mV only with 34 fF more C_x per side and a transfer of 0.69.

## Latch and clocks

**Latch hysteresis.** With the comparator driving the NAND latch directly, the NAND's gate and Miller load depended on the stored state and favoured the previous decision by 1 to 2 mV at tt. Fix: two inverters per side between the comparator and the latch, whose state is the same before every decision.

**Slow latch path.** The SR latch and buffer took about 280 ps after the comparator at tt. Fix: larger NAND pull-ups, and D driven from a copy of the Q-side NAND.

**Power-down leakage of pull-ups.** At ff_hot a switched-off pfet_01v8 leaks about 97 nA per um. The latch drew 1.0 uA, hg_clkin 5.0 uA and the five hg_segclk 3.5 uA in power-down, against 2 uA for the macro. Fix: pfet_01v8_hvt (0.26 nA per um) for every pull-up that is off in power-down, 1.5 times wider where it sits on a clock edge. The pd bench then reads 0.34 uA at ff_hot.

## Servo

**OTA draws 46 uA in power-down.** Pulling the mirror gate to VDD while VG was pulled low let the input pair, biased at VREF, conduct from the mirror node to the output. Fix: a pfet header on the mirror sources.

**OTA tail current spread.** A narrow tail mirrored from a wider bias diode gave 0.17 to 0.36 uA over the corners, because the narrow-width threshold shift differs by corner. Fix: the tail is one unit (1/8) of a diode of 33 identical units.

**Crossover spread from node loading.** The filter's 150 kOhm to VREF and the sink's output conductance loaded the node with about 9 uS, a pole near 3 MHz at the crossover, and f_c scaled with the square of the resistor corner (1.3 to 3.3 MHz). Fix: Rf 750 kOhm and the divider 375 kOhm, which moves the node pole near 1 MHz; f_c is then 2.6 to 3.7 MHz.

**Preset too slow for Co.** A replica fed with 40 uA charges the 5.45 pF Co to 0.85 V in about 120 ns and then settles with Co over its own g_m, so V(VC) ended 58 mV below the sink's VG at ss_hot. Fix: four copies of the sink fed with 16 x IREF during PRE.

## Benches

**Measure results lost between runs.** In the offset bench each transient makes a new plot, and a measure's result lives in that plot, so the transfer was computed from vectors that were no longer visible. Fix: every value carried across runs is created in the constant plot before the first run.

**Sequencer outputs missing at the operating point.** d_cosim reports no output value at the operating point, so the wake bench started with HOLD low and 40 uA of light charged the node to about 45 V, from which it never recovered. Fix: a power-on pulse in the bench holds the sequencer's outputs in the power-down state until 10 ns, and the sequencer's reset and pd get real edges after time zero.

**Digital and analog node with one name.** The d_cosim output vector and the analog output of the dvalid driver were both called dvalid, and the control timing of the wake bench came out wrong. Fix: the digital node is called dval.

**Sequencer counting too fast in co-simulation.** With the whole channel around it, hg_seq reached PRE at cycle 10 instead of 14, and a ring oscillator beside the bare sequencer did the same. When ngspice rejects a time step after an input event, d_cosim sees PH0 fall back and rise again within the step, which is an extra clock edge for the Verilog. Fix: the co-simulation wrapper drops input changes closer than 0.3 ns to the last accepted one; the sequencer RTL is unchanged.

**Clamp off at the node's voltage.** An nfet clamp of 4/0.15 with its gate at VDD and its source at VREF carried 40 uA of light only with the node at 3.6 V at tt, because the body effect at 1 V of source voltage leaves almost no overdrive. Fix: transmission gates in hg_node (pfet 16/0.15 in two fingers) and hg_filter, each with a local inverter, so both cells take VDD as their first port. The node then sits 89 mV above VREF with 40 uA at ss_cold.

**Preset switch off at the slow corner.** At ss_cold the preset transmission gate in hg_comp (nfet 2/0.15, pfet 4/0.15) had almost no overdrive at 0.9 V, so Co ended PRE 116 mV below VREP and the wake bench found no settled data within 1.1 us. Fix: lvt devices, nfet 8/0.15 and pfet 16/0.35; V(VC) - VREP at the end of PRE is then -0.4 mV at ss_cold.
