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
xbacq 0 0 0 vbench vbench acq sky130_fd_sc_hd__buf_2
xblen vbench 0 0 vbench vbench len sky130_fd_sc_hd__buf_2

xrx vdd 0 vin vref iref ph0 ph1 ph2 ph3 ph4 pdb hold pre acq len d0 d1 d2 d3 d4 hg_rx
xlight vin 0 hg_light

xloads d0 d1 d2 d3 d4 vbench bench_loads

* every segment is drawn, and the extracted netlists are flat: inner nets are probed under
* the names that the extraction gives them (xseg/ga of hg_core becomes xseg_ga, xsample/ha
* of hg_segment becomes xsample_ha), so this bench runs on the extracted cells only

.save v(xrx.xcore.xseg_ga) v(xrx.xcore.xseg_lck)
.save v(vdd) v(vin) v(d0) v(d1) v(d2) v(d3) v(d4) i(vdd) i(vref) v(iref) v(xrx.vg)
.save v(xrx.xcore.xseg_outp) v(xrx.xcore.xseg_outn) v(xrx.xseg1.outp) v(xrx.xseg1.outn)
.save v(xrx.xseg2.outp) v(xrx.xseg2.outn) v(xrx.xseg3.outp) v(xrx.xseg3.outn)
.save v(xrx.xseg4.outp) v(xrx.xseg4.outn)
.save v(xrx.xcore.xseg_xsample_ha) v(xrx.xcore.xseg_xsample_hb) v(xrx.xseg1.xsample_ha) v(xrx.xseg1.xsample_hb)
.save v(xrx.xseg2.xsample_ha) v(xrx.xseg2.xsample_hb) v(xrx.xseg3.xsample_ha) v(xrx.xseg3.xsample_hb)
.save v(xrx.xseg4.xsample_ha) v(xrx.xseg4.xsample_hb)

.control
* segment 0 holds A when its GA crosses half supply; the light's edges are moved from
* 0.1 ns after the phase crossing to that instant
let shift = 0
tran 20p 5.2n
let ga_above = v(xrx.xcore.xseg_ga) - 0.5 * v(vdd)
meas tran t_hold when ga_above=0 rise=2
let shift = t_hold - 4.1e-9 - 0.1e-9
let hold_delay_ps = (t_hold - 4.1e-9) * 1e12
print hold_delay_ps
alterparam tlight = $&shift
reset
* 10 ps steps, as in the model's decks: halved, they moved the smallest latch input by 0.5 mV
* at ff_cold
tran 10p 116n
* third pass of the pattern: the first two let the servo settle from the start of the clocks,
* which moves the node by about 40 mV, and from the pattern's first runs
meas tran ivdd avg i(vdd) from=80.2n to=112.2n
meas tran ivref avg i(vref) from=80.2n to=112.2n
meas tran viref avg v(iref) from=80.2n to=112.2n
* vdd, the reference pin and the bias pin
let power_mw = (-ivdd * v(vdd)[0] + abs(ivref) * 1.0 + 10e-6 * viref) * 1e3
print power_mw
meas tran vg_end find v(xrx.vg) at=112n
meas tran vin_mean avg v(vin) from=80.2n to=112.2n
let vin_dev_mv = 1e3 * abs(vin_mean - 1.0)
print vin_dev_mv
wrdata link.dat v(vin) v(xrx.xcore.xseg_ga) v(xrx.xcore.xseg_lck) v(d0) v(d1) v(d2) v(d3) v(d4) v(xrx.xcore.xseg_outp)-v(xrx.xcore.xseg_outn) v(xrx.xseg1.outp)-v(xrx.xseg1.outn) v(xrx.xseg2.outp)-v(xrx.xseg2.outn) v(xrx.xseg3.outp)-v(xrx.xseg3.outn) v(xrx.xseg4.outp)-v(xrx.xseg4.outn) v(xrx.xcore.xseg_xsample_hb)-v(xrx.xcore.xseg_xsample_ha) v(xrx.xseg1.xsample_hb)-v(xrx.xseg1.xsample_ha) v(xrx.xseg2.xsample_hb)-v(xrx.xseg2.xsample_ha) v(xrx.xseg3.xsample_hb)-v(xrx.xseg3.xsample_ha) v(xrx.xseg4.xsample_hb)-v(xrx.xseg4.xsample_ha)
.endc
.end
