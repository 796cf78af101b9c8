core: hg_core alone decides a small node step of each sign
.include benches/fixture.spice

* segment 0 holds A near 4.2 ns and B near 5.0 ns, fires at 5.7 ns, and D is read at 7.7 ns
.param tbit=0.8n
.param tph=0.1n
.param dv=0

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref vref 0 1.0

* pair tail bias from the reference diode of hg_bias, fed from the bench mirror
xiref vbn vbench bench_iref
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
cbn vbn 0 200f

xphases ph0 ph1 ph2 ph3 ph4 bench_phases
cw3 ph3 0 15f
cw4 ph4 0 15f

* the node steps by dv between the two samples of the second frame
vin vins 0 pwl(0 1.0 4.55n 1.0 4.65n {1.0 + dv})
rin vins vin 100
cpd vin 0 150f
vg vg 0 0.84

xcore vdd 0 vin ph0 ph1 ph2 vdd vbn d vref vg 0 hg_core
cload d 0 5f

.save v(vbench) v(d)

.control
let wrong = 0
let step = 6e-3
alterparam dv = $&step
reset
tran 5p 7.8n
meas tran d_up find v(d) at=7.7n
let wrong = wrong + (d_up lt 0.5 * v(vbench)[0])
let step = -6e-3
alterparam dv = $&step
reset
tran 5p 7.8n
meas tran d_down find v(d) at=7.7n
let wrong = wrong + (d_down gt 0.5 * v(vbench)[0])
print wrong
.endc
.end
