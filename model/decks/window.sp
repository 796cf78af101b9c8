* segment 0 of the drawn core on a node of the channel's capacitance that light charges,
* as in the channel, with the sink off and 1 MOhm to 1.0 V for its level; the A hold of the
* second frame is near 4.4 ns at tt
.param tbit=0.8n
.param tph=0.1n
.param ilight=0
.param ton=3n
.param toff=3n

vdd vdd 0 {vdd}
vref vref 0 1.0
iref vdd iref 10u
xbias vdd 0 iref vdd 0 vbn vbn_ota vrep hg_bias

xphases ph0 ph1 ph2 ph3 ph4 bench_phases
xclkin vdd 0 ph0 ph1 ph2 0 0 vdd phb0 phb1 phb2 phb3 phb4 hg_clkin
cw0 phb0 0 15f
cw1 phb1 0 15f
cw2 phb2 0 15f

* light of ilight between ton and toff with 100 ps edges
ilight 0 vin pwl(0 0 {ton-50p} 0 {ton+50p} {ilight} {toff-50p} {ilight} {toff+50p} 0)
rlevel vlevel vin 1meg
vlevel vlevel 0 1.0
cpd vin 0 150f
cwin vin 0 20f
crest vin 0 {crest}
vg vg 0 0

xcore vdd 0 vin phb0 phb1 phb2 vdd vbn d vref vg 0 hg_core
cload d 0 2f

.save v(vin) v(xcore.xseg_xsample_ha) v(xcore.xseg_xsample_hb)

.control
set num_threads=1
* the runner defines hold_a, hold_b, fire, quiet_before, quiet_after and the runs' ilight,
* ton and toff (runs, on, off) after .control
let k = 0
let value = 0
let slot = vector(5)
let gate = 0 * slot
let node = 0 * slot
let stop = fire + 50e-12
while k < 5
  let value = runs[k]
  alterparam ilight = $&value
  let value = on[k]
  alterparam ton = $&value
  let value = off[k]
  alterparam toff = $&value
  reset
  tran 20p $&stop
  meas tran gate_b find v(xcore.xseg_xsample_hb) at=$&fire
  meas tran gate_a find v(xcore.xseg_xsample_ha) at=$&fire
  meas tran node_before avg v(vin) from=$&quiet_before to=$&hold_a
  meas tran node_after avg v(vin) from=$&hold_b to=$&quiet_after
  let gate = gate + (gate_b - gate_a) * (slot eq k)
  let node = node + (node_after - node_before) * (slot eq k)
  let k = k + 1
end
let base_gate_mv = 1e3 * gate[0]
let pulse_gate_mv = 1e3 * gate[1]
let first_gate_mv = 1e3 * gate[2]
let second_gate_mv = 1e3 * gate[3]
let near_gate_mv = 1e3 * gate[4]
let base_node_mv = 1e3 * node[0]
let pulse_node_mv = 1e3 * node[1]
print base_gate_mv pulse_gate_mv first_gate_mv second_gate_mv near_gate_mv base_node_mv pulse_node_mv
.endc
.end
