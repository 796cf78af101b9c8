v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=VG}
C {devices/iopin.sym} -300 -360 0 0 {name=p3 lab=VC}
C {devices/ipin.sym} -300 -340 0 0 {name=p4 lab=VREP}
C {devices/ipin.sym} -300 -320 0 0 {name=p5 lab=PRE}
C {devices/ipin.sym} -300 -300 0 0 {name=p6 lab=PDB}
C {devices/iopin.sym} -300 -280 0 0 {name=p7 lab=VSS}
T {rz 40k, zero near 0.7 MHz} 30 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R1
W=0.69
L=84
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l8 lab=VG}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l9 lab=VC}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=VSS}
T {co 5.4 pf, small enough for the preset to settle at ss_cold} 330 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l11 lab=VC}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l12 lab=VSS}
T {preset, lvt so it conducts at 0.9 V and 1.62 V} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M1
W=8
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
C {devices/lab_pin.sym} 20 70 0 1 {name=l13 lab=VC}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 lab=PRE}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 lab=VREP}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 lab=VSS}
T {preset, pmos half of the gate} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=M2
W=16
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
C {devices/lab_pin.sym} 320 70 0 1 {name=l17 lab=VREP}
C {devices/lab_pin.sym} 280 100 0 0 {name=l18 lab=PRE_B}
C {devices/lab_pin.sym} 320 130 0 1 {name=l19 lab=VC}
C {devices/lab_pin.sym} 320 100 0 1 {name=l20 lab=VDD}
T {minimum inverter} 640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M3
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
C {devices/lab_pin.sym} 620 -230 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l22 lab=PRE}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l23 lab=PRE_B}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l24 lab=VDD}
T {minimum inverter} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l25 lab=PRE_B}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 lab=PRE}
C {devices/lab_pin.sym} 620 30 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 lab=VSS}
T {minimum inverter} 940 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M5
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
C {devices/lab_pin.sym} 920 -230 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l30 lab=PDB}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l31 lab=PDB_B}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l32 lab=VDD}
T {minimum inverter} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M6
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l33 lab=PDB_B}
C {devices/lab_pin.sym} 880 0 0 0 {name=l34 lab=PDB}
C {devices/lab_pin.sym} 920 30 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l36 lab=VSS}
T {vg low in power-down} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M7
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
C {devices/lab_pin.sym} 620 170 0 1 {name=l37 lab=VG}
C {devices/lab_pin.sym} 580 200 0 0 {name=l38 lab=PDB_B}
C {devices/lab_pin.sym} 620 230 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l40 lab=VSS}
