* bench fixture of the channel benches: phases, reference current, output loads

* phase j crosses half supply at j T + 0.1 ns, through 50 ohm with 50 ps edges
.subckt bench_phases PH0 PH1 PH2 PH3 PH4
vp0 ps0 0 pulse(0 {vdd} {tph-25p} 50p 50p {2.5*tbit-50p} {5*tbit})
vp1 ps1 0 pulse(0 {vdd} {tph+tbit-25p} 50p 50p {2.5*tbit-50p} {5*tbit})
vp2 ps2 0 pulse(0 {vdd} {tph+2*tbit-25p} 50p 50p {2.5*tbit-50p} {5*tbit})
vp3 ps3 0 pulse(0 {vdd} {tph+3*tbit-25p} 50p 50p {2.5*tbit-50p} {5*tbit})
vp4 ps4 0 pulse(0 {vdd} {tph+4*tbit-25p} 50p 50p {2.5*tbit-50p} {5*tbit})
rp0 ps0 PH0 50
rp1 ps1 PH1 50
rp2 ps2 PH2 50
rp3 ps3 PH3 50
rp4 ps4 PH4 50
.ends bench_phases

* 10 uA from a pmos mirror on its own supply
.subckt bench_iref IREF VBENCH
xmref IREF pg VBENCH VBENCH sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdio pg pg VBENCH VBENCH sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iset pg 0 10u
.ends bench_iref

* each output drives one buffer input
.subckt bench_loads D0 D1 D2 D3 D4 VBENCH
xl0 D0 0 0 VBENCH VBENCH q0 sky130_fd_sc_hd__buf_2
xl1 D1 0 0 VBENCH VBENCH q1 sky130_fd_sc_hd__buf_2
xl2 D2 0 0 VBENCH VBENCH q2 sky130_fd_sc_hd__buf_2
xl3 D3 0 0 VBENCH VBENCH q3 sky130_fd_sc_hd__buf_2
xl4 D4 0 0 VBENCH VBENCH q4 sky130_fd_sc_hd__buf_2
.ends bench_loads
