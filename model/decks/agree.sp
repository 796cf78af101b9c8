* the channel on a short stretch of light from the stimulus writer, aligned as in the link
* bench: the light's edges move to the measured A hold instant of segment 0
.param tbit=0.8n
.param tph=0.1n
.param tlight=0

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref vrefs 0 1.0
rref vrefs vref 100
xiref iref vbench bench_iref
xphases ph0 ph1 ph2 ph3 ph4 bench_phases

vpdb pdb 0 {vdd}
vhold hold 0 0
vpre pre 0 0
vacq acq 0 0
vlen len 0 {vdd}

xrx vdd 0 vin vref iref ph0 ph1 ph2 ph3 ph4 pdb hold pre acq len d0 d1 d2 d3 d4 hg_rx
xlight vin 0 hg_light
cd0 d0 0 2f
cd1 d1 0 2f
cd2 d2 0 2f
cd3 d3 0 2f
cd4 d4 0 2f

.save v(vin) v(xrx.xcore.xseg_ga) v(xrx.xcore.xseg_lck)
.save v(xrx.xcore.xseg_outp) v(xrx.xcore.xseg_outn) v(xrx.xseg1.outp) v(xrx.xseg1.outn)
.save v(xrx.xseg2.outp) v(xrx.xseg2.outn) v(xrx.xseg3.outp) v(xrx.xseg3.outn)
.save v(xrx.xseg4.outp) v(xrx.xseg4.outn)

.control
set num_threads=1
* the runner defines vdd_value, stop_ns and latch_step after .control
let half = 0.5 * vdd_value
let shift = 0
let stop = stop_ns * 1e-9
tran $&latch_step 5.2n
meas tran t_hold when v(xrx.xcore.xseg_ga)=$&half rise=2
let shift = t_hold - 4.1e-9 - 0.1e-9
alterparam tlight = $&shift
reset
tran $&latch_step $&stop
wrdata channel.dat v(vin) v(xrx.xcore.xseg_ga) v(xrx.xcore.xseg_lck) v(xrx.xcore.xseg_outp)-v(xrx.xcore.xseg_outn) v(xrx.xseg1.outp)-v(xrx.xseg1.outn) v(xrx.xseg2.outp)-v(xrx.xseg2.outn) v(xrx.xseg3.outp)-v(xrx.xseg3.outn) v(xrx.xseg4.outp)-v(xrx.xseg4.outn)
.endc
.end
