link: the channel on the 40-bit pattern at 1.25 Gb/s
.include spice/hg_segment.spice
.include spice/hg_core.spice
.include spice/hg_rx.spice
.include build/stim/light_link.spice

* T = 0.8 ns; phase j crosses half supply at j T + 0.1 ns; the pattern starts at 16.2 ns
.param tbit=0.8n
.param tph=0.1n

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref vrefs 0 1.0
rref vrefs vref 100

* reference current from a pmos mirror on its own supply
xmref iref pg vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdio pg pg vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iset pg 0 10u

* phases through 50 ohm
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

* controls from the sequencer's drivers, static here
xbpdb vbench 0 0 vbench vbench pdb sky130_fd_sc_hd__buf_2
xbhold 0 0 0 vbench vbench hold sky130_fd_sc_hd__buf_2
xbpre 0 0 0 vbench vbench pre sky130_fd_sc_hd__buf_2
xblen vbench 0 0 vbench vbench len sky130_fd_sc_hd__buf_2

xrx vdd 0 vin vref iref ph0 ph1 ph2 ph3 ph4 pdb hold pre len d0 d1 d2 d3 d4 hg_rx
xlight vin 0 hg_light

* output loads
xl0 d0 0 0 vbench vbench q0 sky130_fd_sc_hd__buf_2
xl1 d1 0 0 vbench vbench q1 sky130_fd_sc_hd__buf_2
xl2 d2 0 0 vbench vbench q2 sky130_fd_sc_hd__buf_2
xl3 d3 0 0 vbench vbench q3 sky130_fd_sc_hd__buf_2
xl4 d4 0 0 vbench vbench q4 sky130_fd_sc_hd__buf_2

.save v(vdd) v(vin) v(d0) v(d1) v(d2) v(d3) v(d4) i(vdd) i(vref) v(iref) v(xrx.vg)
.save v(xrx.xcore.xseg.outp) v(xrx.xcore.xseg.outn) v(xrx.xseg1.outp) v(xrx.xseg1.outn)
.save v(xrx.xseg2.outp) v(xrx.xseg2.outn) v(xrx.xseg3.outp) v(xrx.xseg3.outn)
.save v(xrx.xseg4.outp) v(xrx.xseg4.outn)

.control
tran 20p 84n
* second pass of the pattern
meas tran ivdd avg i(vdd) from=48.2n to=80.2n
meas tran ivref avg i(vref) from=48.2n to=80.2n
meas tran viref avg v(iref) from=48.2n to=80.2n
* vdd, the reference pin and the bias pin
let power_mw = (-ivdd * v(vdd)[0] + abs(ivref) * 1.0 + 10e-6 * viref) * 1e3
print power_mw
meas tran vg_end find v(xrx.vg) at=80n
meas tran vin_mean avg v(vin) from=48.2n to=80.2n
wrdata link.dat v(vin) v(d0) v(d1) v(d2) v(d3) v(d4) v(xrx.xcore.xseg.outp)-v(xrx.xcore.xseg.outn) v(xrx.xseg1.outp)-v(xrx.xseg1.outn) v(xrx.xseg2.outp)-v(xrx.xseg2.outn) v(xrx.xseg3.outp)-v(xrx.xseg3.outn) v(xrx.xseg4.outp)-v(xrx.xseg4.outn)
.endc
.end
