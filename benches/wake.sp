wake: release from power-down with the light on and the sequencer in co-simulation
.include spice/hg_segment.spice
.include spice/hg_core.spice
.include spice/hg_rx.spice
.include benches/fixture.spice
.include build/stim/light_wake.spice

* T = 0.8 ns; phase j crosses half supply at j T + 0.1 ns; pd is released at 18 ns
* d_cosim cannot run a second transient, so the light is not aligned by a first run as on the link
* bench: its edges sit 0.375 ns after the phase crossings, the middle of the hold delays that the
* link bench measures on the extracted segments over the five corners (0.26 to 0.49 ns)
.param tbit=0.8n
.param tph=0.1n
.param tlight=0.275n

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref vrefs 0 1.0
rref vrefs vref 100

xiref iref vbench bench_iref

xphases ph0 ph1 ph2 ph3 ph4 bench_phases

* sequencer on PH0, reset at 1 ns, pd raised at 1 ns and released at 18 ns, 1.8 ns into the
* pattern and 2.1 ns before a rising PH0 edge
vrst rsts 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd})
vpd pds 0 pwl(0 0 1n 0 1.05n {vdd} 18n {vdd} 18.05n 0)
aadc [rsts pds ph0 pors] [drst dpd dclk dpor] seqin
.model seqin adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
aseq [drst dpd dclk] [dval dlen dacq dpre dhold dpdb] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hg_seq_cosim"] delay=1p

* d_cosim reports nothing at the operating point, so a power-on pulse holds its
* outputs in the power-down state until 10 ns
vpor pors 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
aporn dpor dporn porinv
.model porinv d_inverter(rise_delay=1p fall_delay=1p)
ahold [dhold dpor] dhold_o poror
.model poror d_or(rise_delay=1p fall_delay=1p)
apdb [dpdb dporn] dpdb_o porand
apre [dpre dporn] dpre_o porand
aacq [dacq dporn] dacq_o porand
alen [dlen dporn] dlen_o porand
avalid [dval dporn] dval_o porand
.model porand d_and(rise_delay=1p fall_delay=1p)
adac [dpdb_o dhold_o dpre_o dacq_o dlen_o dval_o] [spdb shold spre sacq slen svalid] seqout
.model seqout dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* each sequencer output enters through its real driver
xbpdb spdb 0 0 vbench vbench pdb sky130_fd_sc_hd__buf_2
xbhold shold 0 0 vbench vbench hold sky130_fd_sc_hd__buf_2
xbpre spre 0 0 vbench vbench pre sky130_fd_sc_hd__buf_2
xbacq sacq 0 0 vbench vbench acq sky130_fd_sc_hd__buf_2
xblen slen 0 0 vbench vbench len sky130_fd_sc_hd__buf_2
xbvalid svalid 0 0 vbench vbench dvalid sky130_fd_sc_hd__buf_2

xrx vdd 0 vin vref iref ph0 ph1 ph2 ph3 ph4 pdb hold pre acq len d0 d1 d2 d3 d4 hg_rx
xlight vin 0 hg_light

xloads d0 d1 d2 d3 d4 vbench bench_loads

.csparam half_vdd={vdd/2}

.save v(vin) v(d0) v(d1) v(d2) v(d3) v(d4) v(dvalid) v(pre) v(acq) v(hold) v(xrx.vc) v(vref) v(xrx.vg)

.control
* ngspice lowers trtol from 7 to 1 for the whole circuit when it holds XSPICE devices, which
* about doubles this run; xtrtol keeps the 7 of the other benches. Steps may reach 100 ps,
* because the bench judges only bits and their times
set xtrtol=7

* dvalid rises at PH0 edge VALID_CYCLE after the release (16.1 ns + VALID_CYCLE x 4 ns), and the
* run stops 36 ns later, when 40 bits with dvalid high have been captured
tran 100p 452n
meas tran vc_start find v(xrx.vc) at=18n
meas tran t_pre_end when v(pre)=0.9 fall=1
let t_probe = t_pre_end - 0.2e-9
meas tran vc_pre find v(xrx.vc) at=$&t_probe
meas tran vref_pre find v(vref) at=$&t_probe
let vc_vref_mv = (vc_pre - vref_pre) * 1e3
print vc_vref_mv
let vc_start_mv = vc_start * 1e3
print vc_start_mv

* the node's mean over the pass (32 ns) before dvalid rises, against VREF
meas tran t_valid when v(dvalid)=$&half_vdd rise=1
let t_pass = t_valid - 32e-9
meas tran vin_pass avg v(vin) from=$&t_pass to=$&t_valid
let node_valid_mv = (vin_pass - 1.0) * 1e3
print node_valid_mv
wrdata wake.dat v(vin) v(d0) v(d1) v(d2) v(d3) v(d4) v(dvalid)
.endc
.end
