pd: power-down current with the phases running and no light
.include spice/hg_segment.spice
.include spice/hg_core.spice
.include spice/hg_rx.spice

.param tbit=0.8n
.param tph=0.1n

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref vrefs 0 1.0
rref vrefs vref 100

* reference current from a pmos mirror on its own supply, left open by the macro
xmref iref pg vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdio pg pg vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iset pg 0 10u
vmiref iref pin_iref 0

* phases keep running in power-down
vp0 ps0 0 pulse(0 {vdd} {tph-25p} 50p 50p {2.5*tbit-50p} {5*tbit})
vp1 ps1 0 pulse(0 {vdd} {tph+tbit-25p} 50p 50p {2.5*tbit-50p} {5*tbit})
vp2 ps2 0 pulse(0 {vdd} {tph+2*tbit-25p} 50p 50p {2.5*tbit-50p} {5*tbit})
vp3 ps3 0 pulse(0 {vdd} {tph+3*tbit-25p} 50p 50p {2.5*tbit-50p} {5*tbit})
vp4 ps4 0 pulse(0 {vdd} {tph+4*tbit-25p} 50p 50p {2.5*tbit-50p} {5*tbit})
rp0 ps0 ph0 50
rp1 ps1 ph1 50
rp2 ps2 ph2 50
rp3 ps3 ph3 50
rp4 ps4 ph4 50

* power-down state from the sequencer's drivers
xbpdb 0 0 0 vbench vbench pdb sky130_fd_sc_hd__buf_2
xbhold vbench 0 0 vbench vbench hold sky130_fd_sc_hd__buf_2
xbpre 0 0 0 vbench vbench pre sky130_fd_sc_hd__buf_2
xblen 0 0 0 vbench vbench len sky130_fd_sc_hd__buf_2

xrx vdd 0 vin vref pin_iref ph0 ph1 ph2 ph3 ph4 pdb hold pre len d0 d1 d2 d3 d4 hg_rx
cpd vin 0 150f

xl0 d0 0 0 vbench vbench q0 sky130_fd_sc_hd__buf_2
xl1 d1 0 0 vbench vbench q1 sky130_fd_sc_hd__buf_2
xl2 d2 0 0 vbench vbench q2 sky130_fd_sc_hd__buf_2
xl3 d3 0 0 vbench vbench q3 sky130_fd_sc_hd__buf_2
xl4 d4 0 0 vbench vbench q4 sky130_fd_sc_hd__buf_2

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
