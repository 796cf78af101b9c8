* the five drawn segments, clocked as in the channel, on a node that light charges; the servo is
* left out, so the sink is off and 1 MOhm to 1.0 V sets the node's level
.param tbit=0.8n
.param tph=0.1n

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref vref 0 1.0
iref vdd iref 10u
vpdb pdb 0 {vdd}
vhold hold 0 0
vlen len 0 {vdd}
xbias vdd 0 iref pdb vbn vbn_ota hg_bias

xphases ph0 ph1 ph2 ph3 ph4 bench_phases
xclkin vdd 0 ph0 ph1 ph2 ph3 ph4 pdb phb0 phb1 phb2 phb3 phb4 hg_clkin
cw0 phb0 0 15f
cw1 phb1 0 15f
cw2 phb2 0 15f
cw3 phb3 0 15f
cw4 phb4 0 15f

* segment k takes phases k, k+1 and k+2, as in hg_rx
xcore vdd 0 vin phb0 phb1 phb2 len vbn d0 vref vg hold hg_core
xseg1 vdd 0 vin phb1 phb2 phb3 len vbn d1 hg_segment
xseg2 vdd 0 vin phb2 phb3 phb4 len vbn d2 hg_segment
xseg3 vdd 0 vin phb3 phb4 phb0 len vbn d3 hg_segment
xseg4 vdd 0 vin phb4 phb0 phb1 len vbn d4 hg_segment
xloads d0 d1 d2 d3 d4 vbench bench_loads

* node: photodiode, wiring and the samplers' wells, as in hg_rx
xlight vin 0 hg_bank_light
cwin vin 0 20f
dwell0 0 vin sky130_fd_pr__model__parasitic__diode_ps2nw area=0 pj=17
dwell1 0 vin sky130_fd_pr__model__parasitic__diode_ps2nw area=0 pj=17
dwell2 0 vin sky130_fd_pr__model__parasitic__diode_ps2nw area=0 pj=17
dwell3 0 vin sky130_fd_pr__model__parasitic__diode_ps2nw area=0 pj=17
dwell4 0 vin sky130_fd_pr__model__parasitic__diode_ps2nw area=0 pj=17
rlevel vlevel vin 1meg
vlevel vlevel 0 1.0
vg vg 0 0

.save v(vin) v(xcore.xseg_ga) v(xcore.xseg_lck) v(xcore.xseg_xsample_ha) v(xcore.xseg_xsample_hb)
.save v(xcore.xseg_outp) v(xcore.xseg_outn) v(xseg1.outp) v(xseg1.outn) v(xseg2.outp) v(xseg2.outn)
.save v(xseg3.outp) v(xseg3.outn) v(xseg4.outp) v(xseg4.outn)

.control
set num_threads=1
* the runner defines vdd_value, stop_ns and latch_step after .control; the light's pieces sit at
* whole frames after segment 0's A hold of the second frame in the core deck
let stop = stop_ns * 1e-9
tran $&latch_step $&stop
wrdata bank.dat v(vin) v(xcore.xseg_ga) v(xcore.xseg_lck) v(xcore.xseg_xsample_hb)-v(xcore.xseg_xsample_ha) v(xcore.xseg_outp)-v(xcore.xseg_outn) v(xseg1.outp)-v(xseg1.outn) v(xseg2.outp)-v(xseg2.outn) v(xseg3.outp)-v(xseg3.outn) v(xseg4.outp)-v(xseg4.outn)
.endc
.end
