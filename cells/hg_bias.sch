v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -300 -360 0 0 {name=p2 lab=IREF}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=PDB}
C {devices/opin.sym} -300 -300 0 0 {name=p4 lab=VBN_PAIR}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=VBN_OTA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=PDB}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=VBN_PAIR}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VSS}
T {opens iref in power-down} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 -400 0 0 {name=M2
W=8
L=1
nf=4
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
C {devices/lab_pin.sym} 240 -430 0 1 {name=l5 lab=VBN_PAIR}
C {devices/lab_pin.sym} 200 -400 0 0 {name=l6 lab=VBN_PAIR}
C {devices/lab_pin.sym} 240 -370 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 240 -400 0 1 {name=l8 lab=VSS}
T {reference diode, 10 uA, low overdrive for the pair tails} 260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -400 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -430 0 0 {name=l9 lab=VBN_PAIR}
C {devices/lab_pin.sym} 440 -370 0 0 {name=l10 lab=VSS}
T {holds vbn_pair against tail kicks} 480 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -400 0 0 {name=M3
W=8
L=1
nf=4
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
C {devices/lab_pin.sym} 680 -430 0 1 {name=l11 lab=PB}
C {devices/lab_pin.sym} 640 -400 0 0 {name=l12 lab=VBN_PAIR}
C {devices/lab_pin.sym} 680 -370 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 680 -400 0 1 {name=l14 lab=VSS}
T {10 uA copy} 700 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -400 0 0 {name=M4
W=4
L=1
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
C {devices/lab_pin.sym} 900 -430 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l16 lab=PB}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l17 lab=PB}
C {devices/lab_pin.sym} 900 -400 0 1 {name=l18 lab=VDD}
T {pmos diode} 920 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=M5
W=4
L=1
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
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l20 lab=PB}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l21 lab=VBN_OTA}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l22 lab=VDD}
T {10 uA to the ota diode} 1140 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M6
W=33
L=8
nf=33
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
C {devices/lab_pin.sym} 20 -230 0 1 {name=l23 lab=VBN_OTA}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l24 lab=VBN_OTA}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l26 lab=VSS}
T {33 units of the ota tail, 0.3 uA each} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -200 0 0 {name=M10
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -230 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l40 lab=PDB}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l41 lab=PB}
C {devices/lab_pin.sym} 900 -200 0 1 {name=l42 lab=VDD}
T {mirrors off in power-down} 920 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=M11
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
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l43 lab=VBN_PAIR}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l44 lab=PDB_B}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l46 lab=VSS}
T {tails off in power-down} 1140 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M12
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l47 lab=VBN_OTA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l48 lab=PDB_B}
C {devices/lab_pin.sym} 20 30 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l50 lab=VSS}
T {ota off in power-down} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=M13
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
C {devices/lab_pin.sym} 240 -30 0 1 {name=l51 lab=PDB_B}
C {devices/lab_pin.sym} 200 0 0 0 {name=l52 lab=PDB}
C {devices/lab_pin.sym} 240 30 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 240 0 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=M14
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
C {devices/lab_pin.sym} 460 -30 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l56 lab=PDB}
C {devices/lab_pin.sym} 460 30 0 1 {name=l57 lab=PDB_B}
C {devices/lab_pin.sym} 460 0 0 1 {name=l58 lab=VDD}