* the latch on its own with its inputs at the pair's common mode: the time that its input pair
* integrates after LCK rises, until the integrating nodes have fallen by 0.5 V

vdd vdd 0 {vdd}
vlen len 0 {vdd}
vinp inp 0 0
vinn inn 0 0
vlck lck 0 pwl(0 0 1n 0 1.05n {vdd})
xlatch vdd 0 inp inn lck len d hg_latch
cload d 0 2f

.control
set num_threads=1
* the runner defines vdd_value and vcm after .control
let half = 0.5 * vdd_value
alter vinp dc = $&vcm
alter vinn dc = $&vcm
let fallen = vdd_value - 0.5
tran 2p 1.5n
meas tran t_lck when v(lck)=$&half rise=1
meas tran t_fallen when v(xlatch.xm)=$&fallen fall=1
let integrate_ps = (t_fallen - t_lck) * 1e12
print integrate_ps
.endc
.end
