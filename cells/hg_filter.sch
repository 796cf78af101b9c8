v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p1 lab=VIN}
C {devices/opin.sym} -300 -360 0 0 {name=p2 lab=VF}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -300 -320 0 0 {name=p4 lab=HOLD}
C {devices/ipin.sym} -300 -300 0 0 {name=p5 lab=ACQ}
C {devices/iopin.sym} -300 -280 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R1
W=0.35
L=750
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 lab=RIN}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 lab=VF}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=VSS}
T {rf 750k, node pole near 1 MHz} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 -400 0 0 {name=R2
W=0.35
L=375
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l4 lab=VF}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l5 lab=VREF}
C {devices/lab_pin.sym} 200 -400 0 0 {name=l6 lab=VSS}
T {divider, k = 1/3} 260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -400 0 0 {name=C1 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -430 0 0 {name=l7 lab=VF}
C {devices/lab_pin.sym} 440 -370 0 0 {name=l8 lab=VSS}
T {cf, pole above 12 w_c with the poly} 480 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -400 0 0 {name=M1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -430 0 1 {name=l9 lab=VF}
C {devices/lab_pin.sym} 640 -400 0 0 {name=l10 lab=HOLD}
C {devices/lab_pin.sym} 680 -370 0 1 {name=l11 lab=VREF}
C {devices/lab_pin.sym} 680 -400 0 1 {name=l12 lab=VSS}
T {clamp to vref} 700 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -400 0 0 {name=M2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -430 0 1 {name=l13 lab=VREF}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l14 lab=HOLD_B}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l15 lab=VF}
C {devices/lab_pin.sym} 900 -400 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=M3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l17 lab=HOLD_B}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l18 lab=HOLD}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -200 0 0 {name=M4
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l22 lab=HOLD}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l23 lab=HOLD_B}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l24 lab=VDD}
T {high vt: off in power-down} 40 -160 0 0 0.2 0.2 {}
T {rf cut off the node while the sink acquires, so the sink carries none of its current} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M5
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l41 lab=VIN}
C {devices/lab_pin.sym} -20 200 0 0 {name=l42 lab=ACQ_B}
C {devices/lab_pin.sym} 20 230 0 1 {name=l43 lab=RIN}
C {devices/lab_pin.sym} 20 200 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M6
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 0 1 {name=l45 lab=RIN}
C {devices/lab_pin.sym} 280 200 0 0 {name=l46 lab=ACQ}
C {devices/lab_pin.sym} 320 230 0 1 {name=l47 lab=VIN}
C {devices/lab_pin.sym} 320 200 0 1 {name=l48 lab=VDD}
T {minimum inverter} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M7
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 580 200 0 0 {name=l50 lab=ACQ}
C {devices/lab_pin.sym} 620 230 0 1 {name=l51 lab=ACQ_B}
C {devices/lab_pin.sym} 620 200 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M8
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 0 1 {name=l53 lab=ACQ_B}
C {devices/lab_pin.sym} 880 200 0 0 {name=l54 lab=ACQ}
C {devices/lab_pin.sym} 920 230 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 920 200 0 1 {name=l56 lab=VSS}
