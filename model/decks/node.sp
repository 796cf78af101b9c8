* the input node with the servo closed at 40 uA of light and every sampler tracking
* (phases held low), and spare copies of the filter and of Rz-Co driven on their own
vdd vdd 0 {vdd}
vref vref 0 1.0
iref vdd iref 10u
vpdb pdb 0 {vdd}
vpre pre 0 0
vacq acq 0 0
vhold hold 0 0
vlen len 0 {vdd}
vphase phase 0 0

iph 0 vin dc 40u ac 1
cpd vin 0 150f
cwin vin 0 20f
dwell0 0 vin sky130_fd_pr__model__parasitic__diode_ps2nw area=0 pj=17
dwell1 0 vin sky130_fd_pr__model__parasitic__diode_ps2nw area=0 pj=17
dwell2 0 vin sky130_fd_pr__model__parasitic__diode_ps2nw area=0 pj=17
dwell3 0 vin sky130_fd_pr__model__parasitic__diode_ps2nw area=0 pj=17
dwell4 0 vin sky130_fd_pr__model__parasitic__diode_ps2nw area=0 pj=17

xbias vdd 0 iref pdb vbn_pair vbn_ota hg_bias
xnode vdd vin vref vg hold 0 hg_node
xfilter vdd vin vf vref hold acq 0 hg_filter
xota vdd 0 vf vref vg vbn_ota pdb hg_ota
xcomp vdd vin vg vc vref pre acq pdb 0 hg_comp
cwg vg 0 10f

xs0 vdd 0 vin phase phase phase len vbn_pair d0 hg_segment
xs1 vdd 0 vin phase phase phase len vbn_pair d1 hg_segment
xs2 vdd 0 vin phase phase phase len vbn_pair d2 hg_segment
xs3 vdd 0 vin phase phase phase len vbn_pair d3 hg_segment
xs4 vdd 0 vin phase phase phase len vbn_pair d4 hg_segment

* filter and Rz-Co on their own, at the node's and the gate's operating points
vfin fin 0 dc 1.0 ac 1
xfiltercopy vdd fin fout vref hold acq 0 hg_filter
vzin zg 0 dc 0.8 ac 1
xcompcopy vdd vref zg zc vref pre acq pdb 0 hg_comp

.nodeset v(vin)=1.0 v(vg)=0.85 v(vf)=1.0 v(vc)=0.85

.control
set num_threads=1

* node admittance at 100 MHz, the filter and Rz-Co from their own sources at 1 kHz and 100 MHz
ac dec 1 1e3 100e6
let last = length(frequency) - 1
let vin_v = v(vin)
let vg_v = v(vg)
let gms_us = 1e6 * @m.xnode.xm1.msky130_fd_pr__nfet_01v8[gm]
let gds_us = 1e6 * @m.xnode.xm1.msky130_fd_pr__nfet_01v8[gds]
let isink_ua = 1e6 * @m.xnode.xm1.msky130_fd_pr__nfet_01v8[id]
let gota_us = 1e6 * @m.xota.xm2.msky130_fd_pr__nfet_01v8[gm]
let cnode_ff = 1e15 * imag(1 / v(vin)[last]) / (2 * pi * frequency[last])
let filter_k = mag(v(fout)[0])
let filter_ratio = filter_k / mag(v(fout)[last])
let filter_pole_mhz = 1e-6 * real(frequency[last]) / sqrt(filter_ratio^2 - 1)
let zcomp = -1 / i(vzin)
let rz_kohm = 1e-3 * real(zcomp[last])
let co_pf = -1e12 / (2 * pi * real(frequency[0]) * imag(zcomp[0]))
print gms_us gds_us isink_ua gota_us cnode_ff filter_k filter_pole_mhz rz_kohm co_pf

* noise of the node with the servo closed: the sink, its gate through Rz, Co and the filter,
* and the ota
noise v(vin) iph dec 20 1e3 1e11
setplot noise1
wrdata node_noise.dat onoise_spectrum

.endc
.end
