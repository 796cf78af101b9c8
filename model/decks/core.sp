* segment 0 of the drawn core holds A near 4.4 ns and B near 5.2 ns and fires near 5.9 ns at tt;
* both samplers re-track near 6.5 ns
.param tbit=0.8n
.param tph=0.1n
.param dv=0
.param tstep=4.6n

vdd vdd 0 {vdd}
vref vref 0 1.0
iref vdd iref 10u
xbias vdd 0 iref vdd vbn vbn_ota hg_bias

xphases ph0 ph1 ph2 ph3 ph4 bench_phases
xclkin vdd 0 ph0 ph1 ph2 0 0 vdd phb0 phb1 phb2 phb3 phb4 hg_clkin
cw0 phb0 0 15f
cw1 phb1 0 15f
cw2 phb2 0 15f

* the node steps by dv between the two samples of the second frame
vin vins 0 dc 1.0 ac 1 pwl(0 1.0 {tstep-50p} 1.0 {tstep+50p} {1.0+dv})
rin vins vin 100
cpd vin 0 150f
cwin vin 0 20f
vg vg 0 0.84

xcore vdd 0 vin phb0 phb1 phb2 vdd vbn d vref vg 0 hg_core
cload d 0 2f

.save v(d) v(vin) i(vin) v(xcore.xseg_ga) v(xcore.xseg_gb) v(xcore.xseg_lck)
.save v(xcore.xseg_xsample_ha) v(xcore.xseg_xsample_hb) v(xcore.xseg_outp) v(xcore.xseg_outn)

.control
set num_threads=1
* the runner defines vdd_value, transfer_runs, bisection_steps, fire_given, center_given,
* latch_level and latch_step after .control
let half = 0.5 * vdd_value
let fire_level = latch_level * vdd_value
let step_mv = 10
let step_v = 10e-3
let hold_a = 0
let hold_b = 0
let fire = fire_given
let retrack = 0
let gate_up = 0
let gate_down = 0
let latch_up = 0
let latch_down = 0
let charge_up = 0
let charge_down = 0
let lag_up = 0
let lag_down = 0
let window_start = 0
let window_end = 0
let read_at = 0
let read_end = 0
let bound = 8e-3
let center = center_given
let lo = 0
let hi = 0
let mid = 0
let count = 0
let placed = 0
let step_ns = 0

* noise of the pair output at the operating point, every sampler tracking; the noise
* analysis keeps nothing unless every vector is saved
if transfer_runs > 0
  save all
  noise v(xcore.xseg_outp, xcore.xseg_outn) vin dec 10 1e3 1e11
  let pair_noise_uv = 1e6 * onoise_total
  print pair_noise_uv
  save v(d) v(vin) i(vin) v(xcore.xseg_ga) v(xcore.xseg_gb) v(xcore.xseg_lck)
  save v(xcore.xseg_xsample_ha) v(xcore.xseg_xsample_hb) v(xcore.xseg_outp) v(xcore.xseg_outn)
end

* step 0.2 ns after the second frame's measured A crossing, once A has held at every corner;
* a step midway to B's crossing leaves the pair too little time to settle, and the model's
* lone bit then falls 22 % short of the channel's at ss_cold
alterparam dv = 0
reset
tran $&latch_step 5.6n
meas tran t_place_a when v(xcore.xseg_ga)=$&half rise=2
let placed = t_place_a + 0.2e-9
let step_ns = placed * 1e9
alterparam tstep = $&placed

* steps of both signs well inside the bit: hold instants, transfer, gain at the latch instant
* and re-track charge (a run without them takes fire from the runner)
if transfer_runs > 0
  alterparam dv = $&step_v
  reset
  tran $&latch_step 7.3n
  meas tran t_hold_a when v(xcore.xseg_ga)=$&half rise=2
  meas tran t_hold_b when v(xcore.xseg_gb)=$&half rise=2
  meas tran t_fire when v(xcore.xseg_lck)=$&fire_level rise=2
  meas tran t_retrack when v(xcore.xseg_ga)=$&half fall=2
  let hold_a = t_hold_a
  let hold_b = t_hold_b
  let fire = t_fire
  let retrack = t_retrack
  let window_start = retrack - 0.1e-9
  let window_end = retrack + 0.7e-9
  meas tran gate_b find v(xcore.xseg_xsample_hb) at=$&fire
  meas tran gate_a find v(xcore.xseg_xsample_ha) at=$&fire
  meas tran latch_p find v(xcore.xseg_outp) at=$&fire
  meas tran latch_n find v(xcore.xseg_outn) at=$&fire
  meas tran charge integ i(vin) from=$&window_start to=$&window_end
  meas tran before_a find v(xcore.xseg_xsample_ha) at=$&window_start
  meas tran before_b find v(xcore.xseg_xsample_hb) at=$&window_start
  meas tran before_node find v(vin) at=$&window_start
  let gate_up = gate_b - gate_a
  let latch_up = latch_p - latch_n
  let charge_up = charge
  let lag_up = 2 * before_node - before_a - before_b

  let step_v = -10e-3
  alterparam dv = $&step_v
  reset
  tran $&latch_step 7.3n
  meas tran gate_b find v(xcore.xseg_xsample_hb) at=$&fire
  meas tran gate_a find v(xcore.xseg_xsample_ha) at=$&fire
  meas tran latch_p find v(xcore.xseg_outp) at=$&fire
  meas tran latch_n find v(xcore.xseg_outn) at=$&fire
  meas tran charge integ i(vin) from=$&window_start to=$&window_end
  meas tran before_a find v(xcore.xseg_xsample_ha) at=$&window_start
  meas tran before_b find v(xcore.xseg_xsample_hb) at=$&window_start
  meas tran before_node find v(vin) at=$&window_start
  let gate_down = gate_b - gate_a
  let latch_down = latch_p - latch_n
  let charge_down = charge
  let lag_down = 2 * before_node - before_a - before_b
end

* signed offset by bisection of the decision, read 1.8 ns after the latch fires, round the
* pair's share from the steps or round the runner's centre; the latch's own offset is
* within the bound by far
if transfer_runs > 0
  let center = -(latch_up + latch_down) / (latch_up - latch_down) * step_mv * 1e-3
end
let lo = center - bound
let hi = center + bound
let read_at = fire + 1.8e-9
let read_end = read_at + 0.1e-9
while count < bisection_steps
  let mid = (lo + hi) / 2
  alterparam dv = $&mid
  reset
  tran 20p $&read_end
  meas tran dout find v(d) at=$&read_at
  if dout > half
    let hi = mid
  else
    let lo = mid
  end
  let count = count + 1
end

let hold_a_ns = hold_a * 1e9
let hold_b_ns = hold_b * 1e9
let fire_ns = fire * 1e9
let retrack_ns = retrack * 1e9
let offset_lo_mv = lo * 1e3
let offset_hi_mv = hi * 1e3
let bound_mv = bound * 1e3
let center_mv = center * 1e3
let gate_up_mv = gate_up * 1e3
let gate_down_mv = gate_down * 1e3
let latch_up_mv = latch_up * 1e3
let latch_down_mv = latch_down * 1e3
let charge_up_fc = charge_up * 1e15
let charge_down_fc = charge_down * 1e15
let lag_up_mv = lag_up * 1e3
let lag_down_mv = lag_down * 1e3
print step_ns step_mv hold_a_ns hold_b_ns fire_ns retrack_ns
print gate_up_mv gate_down_mv latch_up_mv latch_down_mv
print charge_up_fc charge_down_fc lag_up_mv lag_down_mv offset_lo_mv offset_hi_mv bound_mv center_mv
.endc
.end
