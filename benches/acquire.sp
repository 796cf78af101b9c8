acquire: the servo's blocks through a wake, the segments as a capacitor, controls from sources
.include benches/fixture.spice
.include build/stim/light_wake.spice

* cycle n of PH0 after the release of pd at 18 ns rises at 16.1 ns + n x 4 ns, and the
* sequencer's flops and drivers follow it by about 0.3 ns
.param tlight=0.375n
.func tcyc(n) {16.4n + n*4n}
.param npdb=2 npre=4 nacq=8 nclamp=50 nrelease=52 nvalid=100

* the segments: the node capacitance at the loop's frequencies less the photodiode and less
* what hg_node and hg_filter put on the node
.param csegments = {400.3f - 150f - 42f}

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref vrefs 0 1.0
rref vrefs vref 100
xiref iref vbench bench_iref

vspdb spdb 0 pwl(0 0 {tcyc(npdb)} 0 {tcyc(npdb)+50p} {vdd})
vshold shold 0 pwl(0 {vdd} {tcyc(nacq)} {vdd} {tcyc(nacq)+50p} 0 {tcyc(nclamp)} 0 {tcyc(nclamp)+50p} {vdd}
+ {tcyc(nrelease)} {vdd} {tcyc(nrelease)+50p} 0)
vspre spre 0 pwl(0 0 {tcyc(npre)} 0 {tcyc(npre)+50p} {vdd} {tcyc(nacq)} {vdd} {tcyc(nacq)+50p} 0)
vsacq sacq 0 pwl(0 0 {tcyc(nacq)} 0 {tcyc(nacq)+50p} {vdd} {tcyc(nclamp)} {vdd} {tcyc(nclamp)+50p} 0)
xbpdb spdb 0 0 vbench vbench pdb sky130_fd_sc_hd__buf_2
xbhold shold 0 0 vbench vbench hold sky130_fd_sc_hd__buf_2
xbpre spre 0 0 vbench vbench pre sky130_fd_sc_hd__buf_2
xbacq sacq 0 0 vbench vbench acq sky130_fd_sc_hd__buf_2

xbias vdd 0 iref pdb vbn_pair vbn_ota hg_bias
xnode vdd vin vref vg hold 0 hg_node
xfilter vdd vin vf vref hold acq 0 hg_filter
xota vdd 0 vf vref vg vbn_ota pdb hg_ota
xcomp vdd vin vg vc vref pre acq pdb 0 hg_comp
cwg vg 0 10f
cwin vin 0 20f
cseg vin 0 {csegments}
xlight vin 0 hg_light

.save v(vin) v(vc) v(vg) v(vref) v(hold) v(acq) v(pre) @m.xnode.xm1.msky130_fd_pr__nfet_01v8[id]

* instants for the control block: end of the preset, acquisition, end of the second clamp,
* dvalid and one pass (32 ns) either side of it
.csparam t_pre_end={tcyc(nacq)-0.2n}
.csparam t_acq_start={tcyc(nacq)+1n}
.csparam t_acq_end={tcyc(nclamp)-0.2n}
.csparam t_clamped={tcyc(nrelease)-0.2n}
.csparam t_valid={tcyc(nvalid)}
.csparam t_before={tcyc(nvalid)-32n}
.csparam t_after={tcyc(nvalid)+32n}

.control
set xtrtol=7
tran 50p 460n
let isink = @m.xnode.xm1.msky130_fd_pr__nfet_01v8[id]
meas tran vc_pre find v(vc) at=$&t_pre_end
meas tran vref_pre find v(vref) at=$&t_pre_end
meas tran vin_acq_max max v(vin) from=$&t_acq_start to=$&t_acq_end
meas tran vin_acq_min min v(vin) from=$&t_acq_start to=$&t_acq_end
meas tran isink_release find isink at=$&t_clamped
meas tran vin_valid avg v(vin) from=$&t_before to=$&t_valid
meas tran vin_late avg v(vin) from=$&t_valid to=$&t_after
let vc_vref_mv = 1e3 * (vc_pre - vref_pre)
let vin_acq_max_mv = 1e3 * vin_acq_max
let vin_acq_min_mv = 1e3 * vin_acq_min
let isink_release_ua = 1e6 * isink_release
let vin_valid_mv = 1e3 * (vin_valid - 1.0)
let vin_late_mv = 1e3 * (vin_late - 1.0)
print vc_vref_mv vin_acq_max_mv vin_acq_min_mv isink_release_ua vin_valid_mv vin_late_mv
wrdata acquire.dat v(vin) v(vc) v(vg) isink
.endc
.end
