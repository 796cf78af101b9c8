link: the channel on the 40-bit pattern at 1.25 Gb/s
.include spice/hg_segment.spice
.include spice/hg_core.spice
.include spice/hg_rx.spice
.include benches/fixture.spice
.include build/stim/light_link.spice

* T = 0.8 ns; phase j crosses half supply at j T + 0.1 ns; the pattern starts at 16.2 ns
.param tbit=0.8n
.param tph=0.1n
.param tlight=0

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref vrefs 0 1.0
rref vrefs vref 100

xiref iref vbench bench_iref

xphases ph0 ph1 ph2 ph3 ph4 bench_phases

* controls from the sequencer's drivers, static here
xbpdb vbench 0 0 vbench vbench pdb sky130_fd_sc_hd__buf_2
xbhold 0 0 0 vbench vbench hold sky130_fd_sc_hd__buf_2
xbpre 0 0 0 vbench vbench pre sky130_fd_sc_hd__buf_2
xblen vbench 0 0 vbench vbench len sky130_fd_sc_hd__buf_2

xrx vdd 0 vin vref iref ph0 ph1 ph2 ph3 ph4 pdb hold pre len d0 d1 d2 d3 d4 hg_rx
xlight vin 0 hg_light

xloads d0 d1 d2 d3 d4 vbench bench_loads

.save v(xrx.xcore.xseg.ga) v(xrx.xcore.xseg.lck)
.save v(vdd) v(vin) v(d0) v(d1) v(d2) v(d3) v(d4) i(vdd) i(vref) v(iref) v(xrx.vg)
.save v(xrx.xcore.xseg.outp) v(xrx.xcore.xseg.outn) v(xrx.xseg1.outp) v(xrx.xseg1.outn)
.save v(xrx.xseg2.outp) v(xrx.xseg2.outn) v(xrx.xseg3.outp) v(xrx.xseg3.outn)
.save v(xrx.xseg4.outp) v(xrx.xseg4.outn)
.save v(xrx.xcore.xseg.xsample.ha) v(xrx.xcore.xseg.xsample.hb) v(xrx.xseg1.xsample.ha) v(xrx.xseg1.xsample.hb)
.save v(xrx.xseg2.xsample.ha) v(xrx.xseg2.xsample.hb) v(xrx.xseg3.xsample.ha) v(xrx.xseg3.xsample.hb)
.save v(xrx.xseg4.xsample.ha) v(xrx.xseg4.xsample.hb)

.control
* segment 0 holds A when its GA crosses half supply; the light's edges are moved from
* 0.1 ns after the phase crossing to that instant
let shift = 0
tran 20p 5.2n
let ga_above = v(xrx.xcore.xseg.ga) - 0.5 * v(vdd)
meas tran t_hold when ga_above=0 rise=2
let shift = t_hold - 4.1e-9 - 0.1e-9
let hold_delay_ps = (t_hold - 4.1e-9) * 1e12
print hold_delay_ps
alterparam tlight = $&shift
reset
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
let vin_dev_mv = 1e3 * abs(vin_mean - 1.0)
print vin_dev_mv
wrdata link.dat v(vin) v(xrx.xcore.xseg.ga) v(xrx.xcore.xseg.lck) v(d0) v(d1) v(d2) v(d3) v(d4) v(xrx.xcore.xseg.outp)-v(xrx.xcore.xseg.outn) v(xrx.xseg1.outp)-v(xrx.xseg1.outn) v(xrx.xseg2.outp)-v(xrx.xseg2.outn) v(xrx.xseg3.outp)-v(xrx.xseg3.outn) v(xrx.xseg4.outp)-v(xrx.xseg4.outn) v(xrx.xcore.xseg.xsample.hb)-v(xrx.xcore.xseg.xsample.ha) v(xrx.xseg1.xsample.hb)-v(xrx.xseg1.xsample.ha) v(xrx.xseg2.xsample.hb)-v(xrx.xseg2.xsample.ha) v(xrx.xseg3.xsample.hb)-v(xrx.xseg3.xsample.ha) v(xrx.xseg4.xsample.hb)-v(xrx.xseg4.xsample.ha)
.endc
.end
