pd: power-down current with the phases running and no light
.include spice/hg_segment.spice
.include spice/hg_core.spice
.include spice/hg_rx.spice
.include benches/fixture.spice

.param tbit=0.8n
.param tph=0.1n

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref vrefs 0 1.0
rref vrefs vref 100

* the macro leaves IREF open in power-down
xiref iref vbench bench_iref
vmiref iref pin_iref 0

* phases keep running in power-down
xphases ph0 ph1 ph2 ph3 ph4 bench_phases

* power-down state from the sequencer's drivers
xbpdb 0 0 0 vbench vbench pdb sky130_fd_sc_hd__buf_2
xbhold vbench 0 0 vbench vbench hold sky130_fd_sc_hd__buf_2
xbpre 0 0 0 vbench vbench pre sky130_fd_sc_hd__buf_2
xblen 0 0 0 vbench vbench len sky130_fd_sc_hd__buf_2

xrx vdd 0 vin vref pin_iref ph0 ph1 ph2 ph3 ph4 pdb hold pre len d0 d1 d2 d3 d4 hg_rx
cpd vin 0 150f

xloads d0 d1 d2 d3 d4 vbench bench_loads

.save v(vdd) v(iref) v(d0) v(d1) v(d2) v(d3) v(d4) i(vdd) i(vref) i(vmiref) v(vin) v(xrx.vg)

.control
tran 20p 60n
* whole frames after the first four
meas tran ivdd avg i(vdd) from=20n to=60n
meas tran ivref avg i(vref) from=20n to=60n
meas tran iiref avg i(vmiref) from=20n to=60n
let ipd_ua = (abs(ivdd) + abs(ivref) + abs(iiref)) * 1e6
print ipd_ua
meas tran v_iref avg v(iref) from=20n to=60n
meas tran v_vg max v(xrx.vg) from=20n to=60n
let d_max_mv = 1e3 * max(vecmax(v(d0)), max(vecmax(v(d1)), max(vecmax(v(d2)), max(vecmax(v(d3)), vecmax(v(d4))))))
print d_max_mv
.endc
.end
