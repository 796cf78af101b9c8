servo loop gain, tian probe at vg
.include benches/fixture.spice

vdd vdd 0 {vdd}
vref vref 0 1.0
vbench vbench 0 {vdd}
xiref iref vbench bench_iref
vpdb pdb 0 {vdd}
vpre pre 0 0
vhold hold 0 0
vacq acq 0 0

* the segments and the wiring: the node's capacitance at the loop's frequencies from the step
* bench (make servo-step on the extracted segments, the smaller of its two corners) less the
* photodiode and less the 35 to 48 fF that hg_node and hg_filter put on the node here (ac at
* 100 MHz)
.param csegments = {400.3f - 150f - 42f}

iph 0 vin 40u
cpd vin 0 150f
cnode vin 0 {csegments}

xnode vdd vin vref vg_sink hold 0 hg_node
xfilter vdd vin vf vref hold acq 0 hg_filter
xota vdd 0 vf vref vg vbn pdb hg_ota
xcomp vdd vin vg vc vref pre acq pdb 0 hg_comp
xbias vdd 0 iref pdb vbn_pair vbn hg_bias
cwire vg_sink 0 10f

* probe, voltage and current injection
vprobe vg vg_sink dc 0 ac 1
iprobe 0 vg dc 0 ac 0

.control
set num_threads=1

op
let vin_v = v(vin)
let vg_v = v(vg)
let itail_ua = 1e6*@m.xota.xm5.msky130_fd_pr__nfet_01v8[id]
let gota_us = 1e6*@m.xota.xm2.msky130_fd_pr__nfet_01v8[gm]
let gms_us = 1e6*@m.xnode.xm1.msky130_fd_pr__nfet_01v8[gm]
let gds_us = 1e6*@m.xnode.xm1.msky130_fd_pr__nfet_01v8[gds]
let ft_pair_mhz = @m.xota.xm1.msky130_fd_pr__nfet_01v8[gm]/(2*pi*@m.xota.xm1.msky130_fd_pr__nfet_01v8[cgg])/1e6

* slew time per uA of residual sink error, co / (g_ms i_tail)
let slew_us_per_ua = @c.xcomp.xc1.c1[capacitance]/(gms_us*itail_ua*1e-12)
print vin_v vg_v itail_ua gota_us gms_us gds_us ft_pair_mhz slew_us_per_ua

save vg vprobe#branch
ac dec 40 1 1e10
let current_v = i(vprobe)
let voltage_v = v(vg)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 1e10
let current_i = i(vprobe)
let voltage_i = v(vg)

* loop gain from both injections
let denominator = 2*(ac1.current_v*voltage_i - ac1.voltage_v*current_i) + ac1.voltage_v + current_i
let loop = -1/(1 - 1/denominator)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)

* a loop that starts near 180 degrees has positive feedback at dc, so its
* phase is counted from -180 and the margin comes out negative
if loop_phase[0] > 90
  let loop_phase = loop_phase - 360
end
meas ac fc_hz when loop_mag=1 cross=last
meas ac phase_c find loop_phase at=fc_hz
let fc_mhz = fc_hz/1e6
let pm_deg = 180 + phase_c
print fc_mhz pm_deg
wrdata servo_loop.dat loop_mag loop_phase
.endc
.end
