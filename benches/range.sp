range: gain of one segment from the node to the latch input over the node's range
.include spice/hg_segment.spice
.include spice/hg_core.spice
.include benches/fixture.spice

* segment 0 holds A near 4.4 ns and B near 5.2 ns and fires near 5.9 ns at tt
.param tbit=0.8n
.param tph=0.1n
.param dv=0
.param vnode=1.0
.param tstep=4.8n

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref vref 0 1.0

xiref iref vbench bench_iref
xbias vdd 0 iref vdd vbn vbn_ota hg_bias

xphases ph0 ph1 ph2 ph3 ph4 bench_phases
xclkin vdd 0 ph0 ph1 ph2 0 0 vdd phb0 phb1 phb2 phb3 phb4 hg_clkin
cw0 phb0 0 15f
cw1 phb1 0 15f
cw2 phb2 0 15f

* the node sits at vnode and steps by dv between the two samples of the second frame
vin vins 0 pwl(0 {vnode} {tstep - 50p} {vnode} {tstep + 50p} {vnode + dv})
rin vins vin 100
cpd vin 0 150f
cwin vin 0 20f
vg vg 0 0.84

xcore vdd 0 vin phb0 phb1 phb2 vdd vbn d vref vg 0 hg_core
xload d 0 0 vbench vbench q sky130_fd_sc_hd__buf_2

.save v(vdd) v(xcore.xseg.outp) v(xcore.xseg.outn) v(xcore.xseg.ga) v(xcore.xseg.gb) v(xcore.xseg.lck)

.control
* wander of the pattern and three sigmas of the servo's offset, about 100 mV each way
compose levels values 0.9 1.0 1.1
let gain_low = 0
let gain_mid = 0
let gain_high = 0
let gain = 0
let index = 0
let level = 0
let step = 0
let diff_up = 0
let half = 0
let fire_level = 0
let middle = 0
let fire_at = 0
let stop_at = 0

* step midway between the second frame's hold instants, gain read at the latch instant, LCK's
* rise through a tenth of the supply, as LATCH_LEVEL in benches/link_post.py
tran 20p 6.2n
let half = 0.5 * v(vdd)[0]
let fire_level = 0.1 * v(vdd)[0]
meas tran t_hold_a when v(xcore.xseg.ga)=$&half rise=2
meas tran t_hold_b when v(xcore.xseg.gb)=$&half rise=2
meas tran t_fire when v(xcore.xseg.lck)=$&fire_level rise=2
let middle = (t_hold_a + t_hold_b) / 2
let fire_at = t_fire
let stop_at = t_fire + 20e-12
alterparam tstep = $&middle
while index lt 3
  let level = levels[index]
  alterparam vnode = $&level
  let step = 10e-3
  alterparam dv = $&step
  reset
  tran 5p $&stop_at
  let out = v(xcore.xseg.outp) - v(xcore.xseg.outn)
  meas tran out_up find out at=$&fire_at
  let diff_up = out_up
  let step = -10e-3
  alterparam dv = $&step
  reset
  tran 5p $&stop_at
  let out = v(xcore.xseg.outp) - v(xcore.xseg.outn)
  meas tran out_down find out at=$&fire_at
  let gain = (diff_up - out_down) / 20e-3
  if index eq 0
    let gain_low = gain
  end
  if index eq 1
    let gain_mid = gain
  end
  if index eq 2
    let gain_high = gain
  end
  let index = index + 1
end
let spread_low = abs(gain_low / gain_mid - 1)
let spread_high = abs(gain_high / gain_mid - 1)
let gain_spread_pct = 100 * spread_low
if spread_high gt spread_low
  let gain_spread_pct = 100 * spread_high
end
print gain_low gain_mid gain_high gain_spread_pct
.endc
.end
