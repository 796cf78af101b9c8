pd: power-down current with the phases running, the routed sequencer in power-down and no light
.include spice/hg_segment.spice
.include spice/hg_core.spice
.include spice/hg_rx.spice
.include spice/hg_seq_routed.spice
.include benches/fixture.spice

.param tbit=0.8n
.param tph=0.1n

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref vrefs 0 1.0
rref vrefs vref 100

* the macro leaves IREF open in power-down
xiref iref vbench bench_iref
vmiref iref pin_iref 0

* phases keep running in power-down
xphases ph0 ph1 ph2 ph3 ph4 bench_phases

* routed sequencer on the macro's supply and PH0, reset released, pd high throughout
vrst rst_n 0 {vdd}
vpd pd 0 {vdd}
xseq vdd 0 seq_acq ph0 seq_dvalid seq_hold seq_len pd seq_pdb seq_pre rst_n hg_seq

* each sequencer output enters through its driver, on the macro's supply too
xbpdb seq_pdb 0 0 vdd vdd pdb sky130_fd_sc_hd__buf_2
xbhold seq_hold 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xbpre seq_pre 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2
xbacq seq_acq 0 0 vdd vdd acq sky130_fd_sc_hd__buf_2
xblen seq_len 0 0 vdd vdd len sky130_fd_sc_hd__buf_2
xbvalid seq_dvalid 0 0 vdd vdd dvalid sky130_fd_sc_hd__buf_2

xrx vdd 0 vin vref pin_iref ph0 ph1 ph2 ph3 ph4 pdb hold pre acq len d0 d1 d2 d3 d4 hg_rx
cpd vin 0 150f

xloads d0 d1 d2 d3 d4 vbench bench_loads

.save v(vdd) v(iref) v(d0) v(d1) v(d2) v(d3) v(d4) i(vdd) i(vref) i(vmiref) v(vin) v(xrx.vg)
+ v(seq_pdb) v(seq_hold) v(seq_pre) v(seq_acq) v(seq_len) v(seq_dvalid)

.control
tran 20p 60n
* whole frames after the first four
meas tran ivdd avg i(vdd) from=20n to=60n
meas tran ivref avg i(vref) from=20n to=60n
meas tran iiref avg i(vmiref) from=20n to=60n
let ipd_ua = (abs(ivdd) + abs(ivref) + abs(iiref)) * 1e6
print ipd_ua
meas tran v_iref avg v(iref) from=20n to=60n
meas tran v_vg max v(xrx.vg) from=20n to=60n
let d_max_mv = 1e3 * max(vecmax(v(d0)), max(vecmax(v(d1)), max(vecmax(v(d2)), max(vecmax(v(d3)), vecmax(v(d4))))))
print d_max_mv

* sequencer outputs, expected pdb 0, hold 1, pre 0, acq 0, len 0, dvalid 0
meas tran seq_pdb_max max v(seq_pdb) from=20n to=60n
meas tran seq_hold_min min v(seq_hold) from=20n to=60n
meas tran seq_pre_max max v(seq_pre) from=20n to=60n
meas tran seq_acq_max max v(seq_acq) from=20n to=60n
meas tran seq_len_max max v(seq_len) from=20n to=60n
meas tran seq_dvalid_max max v(seq_dvalid) from=20n to=60n
let pdb_max_mv = seq_pdb_max * 1e3
let hold_min_mv = seq_hold_min * 1e3
let pre_max_mv = seq_pre_max * 1e3
let acq_max_mv = seq_acq_max * 1e3
let len_max_mv = seq_len_max * 1e3
let dvalid_max_mv = seq_dvalid_max * 1e3
print pdb_max_mv
print hold_min_mv
print pre_max_mv
print acq_max_mv
print len_max_mv
print dvalid_max_mv
.endc
.end
