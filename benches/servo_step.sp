servo_step: the channel on the pattern with a 2 uA step of average photocurrent
.include spice/hg_segment.spice
.include spice/hg_core.spice
.include spice/hg_rx.spice
.include benches/fixture.spice
.include build/stim/light_step.spice

* T = 0.8 ns; the pattern starts at 16.2 ns and repeats every 32 ns; the step comes at 80.2 ns
.param tbit=0.8n
.param tph=0.1n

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

* the sink's current from a copy of hg_node whose gate and drain follow VG and VIN through
* unity buffers, because the drawn core's extracted sink has no name to probe and a direct
* copy would load VG; the copy's clamp is off
egate copy_g 0 xrx.vg 0 1
edrain copy_d 0 vin 0 1
vcopy copy_d copy_in 0
xcopy vdd copy_in vref copy_g 0 0 hg_node

.save v(vin) v(xrx.vg) i(vcopy)

.control
tran 20p 400n
wrdata servo_step.dat v(vin) v(xrx.vg) i(vcopy)
.endc
.end
