v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -200 -380 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -200 -360 0 0 {name=p2 lab=PH0}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=PH1}
C {devices/ipin.sym} -200 -320 0 0 {name=p4 lab=PH2}
C {devices/ipin.sym} -200 -300 0 0 {name=p5 lab=PH3}
C {devices/ipin.sym} -200 -280 0 0 {name=p6 lab=PH4}
C {devices/ipin.sym} -200 -260 0 0 {name=p7 lab=PDB}
C {devices/opin.sym} -200 -240 0 0 {name=p8 lab=PHB0}
C {devices/opin.sym} -200 -220 0 0 {name=p9 lab=PHB1}
C {devices/opin.sym} -200 -200 0 0 {name=p10 lab=PHB2}
C {devices/opin.sym} -200 -180 0 0 {name=p11 lab=PHB3}
C {devices/opin.sym} -200 -160 0 0 {name=p12 lab=PHB4}
T {nand pull-up} 140 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP0A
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=PH0}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l3 lab=PHN0}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 lab=VDD}
T {holds phn high in power-down} 390 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -200 0 0 {name=MP0B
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -230 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 430 -200 0 0 {name=l6 lab=PDB}
C {devices/lab_pin.sym} 470 -170 0 1 {name=l7 lab=PHN0}
C {devices/lab_pin.sym} 470 -200 0 1 {name=l8 lab=VDD}
T {switching input next to output} 140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN0A
W=6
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 lab=PHN0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=PH0}
C {devices/lab_pin.sym} 220 30 0 1 {name=l11 lab=stack0}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 lab=VSS}
T {static enable} 140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN0B
W=6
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
C {devices/lab_pin.sym} 220 170 0 1 {name=l13 lab=stack0}
C {devices/lab_pin.sym} 180 200 0 0 {name=l14 lab=PDB}
C {devices/lab_pin.sym} 220 230 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l16 lab=VSS}
T {high vt, leaks little in power-down} 390 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 450 200 0 0 {name=MP0O
W=16
L=0.15
nf=2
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
C {devices/lab_pin.sym} 470 170 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 430 200 0 0 {name=l18 lab=PHN0}
C {devices/lab_pin.sym} 470 230 0 1 {name=l19 lab=PHB0}
C {devices/lab_pin.sym} 470 200 0 1 {name=l20 lab=VDD}
T {balanced with the pull-up} 390 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 400 0 0 {name=MN0O
W=5
L=0.15
nf=2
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
C {devices/lab_pin.sym} 470 370 0 1 {name=l21 lab=PHB0}
C {devices/lab_pin.sym} 430 400 0 0 {name=l22 lab=PHN0}
C {devices/lab_pin.sym} 470 430 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 470 400 0 1 {name=l24 lab=VSS}
T {nand pull-up} 640 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MP1A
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l26 lab=PH1}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l27 lab=PHN1}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l28 lab=VDD}
T {holds phn high in power-down} 890 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -200 0 0 {name=MP1B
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 970 -230 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 930 -200 0 0 {name=l30 lab=PDB}
C {devices/lab_pin.sym} 970 -170 0 1 {name=l31 lab=PHN1}
C {devices/lab_pin.sym} 970 -200 0 1 {name=l32 lab=VDD}
T {switching input next to output} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN1A
W=6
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
C {devices/lab_pin.sym} 720 -30 0 1 {name=l33 lab=PHN1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l34 lab=PH1}
C {devices/lab_pin.sym} 720 30 0 1 {name=l35 lab=stack1}
C {devices/lab_pin.sym} 720 0 0 1 {name=l36 lab=VSS}
T {static enable} 640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MN1B
W=6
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
C {devices/lab_pin.sym} 720 170 0 1 {name=l37 lab=stack1}
C {devices/lab_pin.sym} 680 200 0 0 {name=l38 lab=PDB}
C {devices/lab_pin.sym} 720 230 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 720 200 0 1 {name=l40 lab=VSS}
T {high vt, leaks little in power-down} 890 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 950 200 0 0 {name=MP1O
W=16
L=0.15
nf=2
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
C {devices/lab_pin.sym} 970 170 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 930 200 0 0 {name=l42 lab=PHN1}
C {devices/lab_pin.sym} 970 230 0 1 {name=l43 lab=PHB1}
C {devices/lab_pin.sym} 970 200 0 1 {name=l44 lab=VDD}
T {balanced with the pull-up} 890 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 400 0 0 {name=MN1O
W=5
L=0.15
nf=2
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
C {devices/lab_pin.sym} 970 370 0 1 {name=l45 lab=PHB1}
C {devices/lab_pin.sym} 930 400 0 0 {name=l46 lab=PHN1}
C {devices/lab_pin.sym} 970 430 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 970 400 0 1 {name=l48 lab=VSS}
T {nand pull-up} 1140 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MP2A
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l50 lab=PH2}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l51 lab=PHN2}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l52 lab=VDD}
T {holds phn high in power-down} 1390 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -200 0 0 {name=MP2B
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1470 -230 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1430 -200 0 0 {name=l54 lab=PDB}
C {devices/lab_pin.sym} 1470 -170 0 1 {name=l55 lab=PHN2}
C {devices/lab_pin.sym} 1470 -200 0 1 {name=l56 lab=VDD}
T {switching input next to output} 1140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN2A
W=6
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l57 lab=PHN2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l58 lab=PH2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l59 lab=stack2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l60 lab=VSS}
T {static enable} 1140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN2B
W=6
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
C {devices/lab_pin.sym} 1220 170 0 1 {name=l61 lab=stack2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l62 lab=PDB}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l64 lab=VSS}
T {high vt, leaks little in power-down} 1390 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1450 200 0 0 {name=MP2O
W=16
L=0.15
nf=2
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
C {devices/lab_pin.sym} 1470 170 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1430 200 0 0 {name=l66 lab=PHN2}
C {devices/lab_pin.sym} 1470 230 0 1 {name=l67 lab=PHB2}
C {devices/lab_pin.sym} 1470 200 0 1 {name=l68 lab=VDD}
T {balanced with the pull-up} 1390 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 400 0 0 {name=MN2O
W=5
L=0.15
nf=2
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
C {devices/lab_pin.sym} 1470 370 0 1 {name=l69 lab=PHB2}
C {devices/lab_pin.sym} 1430 400 0 0 {name=l70 lab=PHN2}
C {devices/lab_pin.sym} 1470 430 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1470 400 0 1 {name=l72 lab=VSS}
T {nand pull-up} 1640 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=MP3A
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l74 lab=PH3}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l75 lab=PHN3}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l76 lab=VDD}
T {holds phn high in power-down} 1890 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -200 0 0 {name=MP3B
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1970 -230 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1930 -200 0 0 {name=l78 lab=PDB}
C {devices/lab_pin.sym} 1970 -170 0 1 {name=l79 lab=PHN3}
C {devices/lab_pin.sym} 1970 -200 0 1 {name=l80 lab=VDD}
T {switching input next to output} 1640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MN3A
W=6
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
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l81 lab=PHN3}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l82 lab=PH3}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l83 lab=stack3}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l84 lab=VSS}
T {static enable} 1640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MN3B
W=6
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
C {devices/lab_pin.sym} 1720 170 0 1 {name=l85 lab=stack3}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l86 lab=PDB}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l88 lab=VSS}
T {high vt, leaks little in power-down} 1890 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1950 200 0 0 {name=MP3O
W=16
L=0.15
nf=2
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
C {devices/lab_pin.sym} 1970 170 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1930 200 0 0 {name=l90 lab=PHN3}
C {devices/lab_pin.sym} 1970 230 0 1 {name=l91 lab=PHB3}
C {devices/lab_pin.sym} 1970 200 0 1 {name=l92 lab=VDD}
T {balanced with the pull-up} 1890 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 400 0 0 {name=MN3O
W=5
L=0.15
nf=2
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
C {devices/lab_pin.sym} 1970 370 0 1 {name=l93 lab=PHB3}
C {devices/lab_pin.sym} 1930 400 0 0 {name=l94 lab=PHN3}
C {devices/lab_pin.sym} 1970 430 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1970 400 0 1 {name=l96 lab=VSS}
T {nand pull-up} 2140 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=MP4A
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l98 lab=PH4}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l99 lab=PHN4}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l100 lab=VDD}
T {holds phn high in power-down} 2390 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -200 0 0 {name=MP4B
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2470 -230 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 2430 -200 0 0 {name=l102 lab=PDB}
C {devices/lab_pin.sym} 2470 -170 0 1 {name=l103 lab=PHN4}
C {devices/lab_pin.sym} 2470 -200 0 1 {name=l104 lab=VDD}
T {switching input next to output} 2140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MN4A
W=6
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
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l105 lab=PHN4}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l106 lab=PH4}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l107 lab=stack4}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l108 lab=VSS}
T {static enable} 2140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MN4B
W=6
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
C {devices/lab_pin.sym} 2220 170 0 1 {name=l109 lab=stack4}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l110 lab=PDB}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l112 lab=VSS}
T {high vt, leaks little in power-down} 2390 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2450 200 0 0 {name=MP4O
W=16
L=0.15
nf=2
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
C {devices/lab_pin.sym} 2470 170 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 2430 200 0 0 {name=l114 lab=PHN4}
C {devices/lab_pin.sym} 2470 230 0 1 {name=l115 lab=PHB4}
C {devices/lab_pin.sym} 2470 200 0 1 {name=l116 lab=VDD}
T {balanced with the pull-up} 2390 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 400 0 0 {name=MN4O
W=5
L=0.15
nf=2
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
C {devices/lab_pin.sym} 2470 370 0 1 {name=l117 lab=PHB4}
C {devices/lab_pin.sym} 2430 400 0 0 {name=l118 lab=PHN4}
C {devices/lab_pin.sym} 2470 430 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2470 400 0 1 {name=l120 lab=VSS}
