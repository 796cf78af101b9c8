offset: input-referred offset of one segment by bisection, and the node-to-pair transfer
.include spice/hg_segment.spice
.include spice/hg_core.spice
.include benches/fixture.spice

* segment 0 holds A near 4.4 ns and B near 5.2 ns, fires near 5.9 ns, and D is read at 7.7 ns
.param tbit=0.8n
.param tph=0.1n
.param dv=0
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

* the node steps by dv between the two samples of the second frame
vin vins 0 pwl(0 1.0 {tstep - 50p} 1.0 {tstep + 50p} {1.0 + dv})
rin vins vin 100
cpd vin 0 150f
cwin vin 0 20f
vg vg 0 0.84

xcore vdd 0 vin phb0 phb1 phb2 vdd vbn d vref vg 0 hg_core
xload d 0 0 vbench vbench q sky130_fd_sc_hd__buf_2

.save v(vbench) v(d) v(xcore.xseg.xsample.ha) v(xcore.xseg.xsample.hb) v(xcore.xseg.ga) v(xcore.xseg.gb)
.save v(xcore.xseg.lck)

.control
* each transient takes steps of at most 20 ps: against 5 ps the figures moved by one step
* of the search (0.25 mV) or less at tt, ss_hot and ff_hot, at a third of the time
* kept in the constant plot, across the runs below
let bound = 32e-3
let lo = -bound
let bracket_lo = 0
let bracket_hi = 0
let mid = 0
let hold_up = 0
let hold_down = 0
let hi = bound
let step = 0
let half = 0
let fire_level = 0
let middle = 0
let fire_at = 0
let step_ns = 0

* step midway between the second frame's hold instants: at the slow corners a fixed step
* from 4.55 to 4.65 ns fell on the A hold
tran 20p 6.2n
let half = 0.5 * v(vbench)[0]
* the latch instant, LCK's rise through a tenth of the supply, as LATCH_LEVEL in benches/link_post.py
let fire_level = 0.1 * v(vbench)[0]
meas tran t_hold_a when v(xcore.xseg.ga)=$&half rise=2
meas tran t_hold_b when v(xcore.xseg.gb)=$&half rise=2
meas tran t_fire when v(xcore.xseg.lck)=$&fire_level rise=2
let middle = (t_hold_a + t_hold_b) / 2
let fire_at = t_fire
alterparam tstep = $&middle
let step_ns = middle * 1e9
print step_ns

* a search pinned to a bound gives no figure, so the bounds must give both decisions
alterparam dv = $&lo
reset
tran 20p 7.8n
meas tran dout find v(d) at=7.7n
let bracket_lo = dout lt 0.5 * v(vbench)[0]
alterparam dv = $&hi
reset
tran 20p 7.8n
meas tran dout find v(d) at=7.7n
let bracket_hi = dout gt 0.5 * v(vbench)[0]

while step < 8
  let mid = (lo + hi) / 2
  alterparam dv = $&mid
  reset
  tran 20p 7.8n
  meas tran dout find v(d) at=7.7n
  if dout > 0.5 * v(vbench)[0]
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let offset_mv = 1e3 * (lo + hi) / 2
if bracket_lo and bracket_hi
  print offset_mv
else
  echo offset search out of bounds: no decision flip within 32 mV
end

* transfer to the pair gates at the latch instant, from steps of both signs
alterparam dv = 10e-3
reset
tran 20p 6.2n
meas tran up_b find v(xcore.xseg.xsample.hb) at=$&fire_at
meas tran up_a find v(xcore.xseg.xsample.ha) at=$&fire_at
let hold_up = up_b - up_a
alterparam dv = -10e-3
reset
tran 20p 6.2n
meas tran down_b find v(xcore.xseg.xsample.hb) at=$&fire_at
meas tran down_a find v(xcore.xseg.xsample.ha) at=$&fire_at
let hold_down = down_b - down_a
let transfer = (hold_up - hold_down) / 20e-3
let gate_offset_mv = 1e3 * (hold_up + hold_down) / 2
print transfer gate_offset_mv
.endc
.end
