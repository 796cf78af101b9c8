v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -200 -380 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -200 -360 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=INN}
C {devices/ipin.sym} -200 -320 0 0 {name=p4 lab=LCK}
C {devices/ipin.sym} -200 -300 0 0 {name=p5 lab=LEN}
C {devices/opin.sym} -200 -280 0 0 {name=p6 lab=D}
T {input, 6 um2 or more for offset} 140 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M1
W=12
L=0.5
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
C {devices/lab_pin.sym} 220 370 0 1 {name=l1 lab=XM}
C {devices/lab_pin.sym} 180 400 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 220 430 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 220 400 0 1 {name=l4 lab=VSS}
T {cross-coupled n} 140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M3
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
C {devices/lab_pin.sym} 220 170 0 1 {name=l5 lab=OUTM}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 lab=OUTP}
C {devices/lab_pin.sym} 220 230 0 1 {name=l7 lab=XM}
C {devices/lab_pin.sym} 220 200 0 1 {name=l8 lab=VSS}
T {cross-coupled p} 140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M5
W=1.5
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=OUTP}
C {devices/lab_pin.sym} 220 30 0 1 {name=l11 lab=OUTM}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 lab=VDD}
T {output precharge} 140 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M7
W=0.5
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
C {devices/lab_pin.sym} 220 -230 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l14 lab=LCK}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l15 lab=OUTM}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l16 lab=VDD}
T {drain precharge, removes memory} 140 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M9
W=0.5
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
C {devices/lab_pin.sym} 220 -430 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l18 lab=LCK}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l19 lab=XM}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l20 lab=VDD}
T {input, matched to M1} 390 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 400 0 0 {name=M2
W=12
L=0.5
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
C {devices/lab_pin.sym} 470 370 0 1 {name=l21 lab=XP}
C {devices/lab_pin.sym} 430 400 0 0 {name=l22 lab=INN}
C {devices/lab_pin.sym} 470 430 0 1 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 470 400 0 1 {name=l24 lab=VSS}
T {cross-coupled n} 390 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 200 0 0 {name=M4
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
C {devices/lab_pin.sym} 470 170 0 1 {name=l25 lab=OUTP}
C {devices/lab_pin.sym} 430 200 0 0 {name=l26 lab=OUTM}
C {devices/lab_pin.sym} 470 230 0 1 {name=l27 lab=XP}
C {devices/lab_pin.sym} 470 200 0 1 {name=l28 lab=VSS}
T {cross-coupled p} 390 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=M6
W=1.5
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
C {devices/lab_pin.sym} 470 -30 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 430 0 0 0 {name=l30 lab=OUTM}
C {devices/lab_pin.sym} 470 30 0 1 {name=l31 lab=OUTP}
C {devices/lab_pin.sym} 470 0 0 1 {name=l32 lab=VDD}
T {output precharge} 390 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -200 0 0 {name=M8
W=0.5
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
C {devices/lab_pin.sym} 470 -230 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 430 -200 0 0 {name=l34 lab=LCK}
C {devices/lab_pin.sym} 470 -170 0 1 {name=l35 lab=OUTP}
C {devices/lab_pin.sym} 470 -200 0 1 {name=l36 lab=VDD}
T {drain precharge} 390 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -400 0 0 {name=M10
W=0.5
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
C {devices/lab_pin.sym} 470 -430 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 430 -400 0 0 {name=l38 lab=LCK}
C {devices/lab_pin.sym} 470 -370 0 1 {name=l39 lab=XP}
C {devices/lab_pin.sym} 470 -400 0 1 {name=l40 lab=VDD}
T {tail, sets speed at 0.9 v common mode} 390 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 600 0 0 {name=M11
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 570 0 1 {name=l41 lab=TAIL}
C {devices/lab_pin.sym} 430 600 0 0 {name=l42 lab=LCK}
C {devices/lab_pin.sym} 470 630 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 470 600 0 1 {name=l44 lab=VSS}
T {strong high vt pull-up, detects early} 640 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -200 0 0 {name=MIMP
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l46 lab=OUTM}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l47 lab=AM}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l48 lab=VDD}
T {weak, raises the trip point} 640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MIMN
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
C {devices/lab_pin.sym} 720 170 0 1 {name=l49 lab=AM}
C {devices/lab_pin.sym} 680 200 0 0 {name=l50 lab=OUTM}
C {devices/lab_pin.sym} 720 230 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 720 200 0 1 {name=l52 lab=VSS}
T {isolates the latch from the comparator} 890 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -200 0 0 {name=MJMP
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
C {devices/lab_pin.sym} 970 -230 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 930 -200 0 0 {name=l54 lab=AM}
C {devices/lab_pin.sym} 970 -170 0 1 {name=l55 lab=SB}
C {devices/lab_pin.sym} 970 -200 0 1 {name=l56 lab=VDD}
T {fast fall into the nand} 890 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 200 0 0 {name=MJMN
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
C {devices/lab_pin.sym} 970 170 0 1 {name=l57 lab=SB}
C {devices/lab_pin.sym} 930 200 0 0 {name=l58 lab=AM}
C {devices/lab_pin.sym} 970 230 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 970 200 0 1 {name=l60 lab=VSS}
T {strong high vt pull-up, detects early} 1140 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -200 0 0 {name=MIPP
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l62 lab=OUTP}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l63 lab=AP}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l64 lab=VDD}
T {weak, raises the trip point} 1140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MIPN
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
C {devices/lab_pin.sym} 1220 170 0 1 {name=l65 lab=AP}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l66 lab=OUTP}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l68 lab=VSS}
T {isolates the latch from the comparator} 1390 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -200 0 0 {name=MJPP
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
C {devices/lab_pin.sym} 1470 -230 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1430 -200 0 0 {name=l70 lab=AP}
C {devices/lab_pin.sym} 1470 -170 0 1 {name=l71 lab=RB}
C {devices/lab_pin.sym} 1470 -200 0 1 {name=l72 lab=VDD}
T {fast fall into the nand} 1390 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 200 0 0 {name=MJPN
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
C {devices/lab_pin.sym} 1470 170 0 1 {name=l73 lab=RB}
C {devices/lab_pin.sym} 1430 200 0 0 {name=l74 lab=AP}
C {devices/lab_pin.sym} 1470 230 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1470 200 0 1 {name=l76 lab=VSS}
T {high vt, off in power-down} 1640 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -200 0 0 {name=MAP0
W=2.5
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
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l78 lab=QB}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l79 lab=Q}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l80 lab=VDD}
T {series stack} 1640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MAN0
W=1.5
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
C {devices/lab_pin.sym} 1720 170 0 1 {name=l81 lab=Q}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l82 lab=QB}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l83 lab=ma1}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l84 lab=VSS}
T {high vt, off in power-down} 1890 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1950 -200 0 0 {name=MAP1
W=2.5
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
C {devices/lab_pin.sym} 1970 -230 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1930 -200 0 0 {name=l86 lab=SB}
C {devices/lab_pin.sym} 1970 -170 0 1 {name=l87 lab=Q}
C {devices/lab_pin.sym} 1970 -200 0 1 {name=l88 lab=VDD}
T {series stack} 1890 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 400 0 0 {name=MAN1
W=1.5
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
C {devices/lab_pin.sym} 1970 370 0 1 {name=l89 lab=ma1}
C {devices/lab_pin.sym} 1930 400 0 0 {name=l90 lab=SB}
C {devices/lab_pin.sym} 1970 430 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1970 400 0 1 {name=l92 lab=VSS}
T {nand pull-up} 2140 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=MBP0
W=2.5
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
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l94 lab=Q}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l95 lab=QB}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l96 lab=VDD}
T {series stack} 2140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MBN0
W=1.5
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
C {devices/lab_pin.sym} 2220 170 0 1 {name=l97 lab=QB}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l98 lab=Q}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l99 lab=mb1}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l100 lab=VSS}
T {nand pull-up} 2390 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -200 0 0 {name=MBP1
W=2.5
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
C {devices/lab_pin.sym} 2430 -200 0 0 {name=l102 lab=LEN}
C {devices/lab_pin.sym} 2470 -170 0 1 {name=l103 lab=QB}
C {devices/lab_pin.sym} 2470 -200 0 1 {name=l104 lab=VDD}
T {series stack} 2390 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 400 0 0 {name=MBN1
W=1.5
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
C {devices/lab_pin.sym} 2470 370 0 1 {name=l105 lab=mb1}
C {devices/lab_pin.sym} 2430 400 0 0 {name=l106 lab=LEN}
C {devices/lab_pin.sym} 2470 430 0 1 {name=l107 lab=mb2}
C {devices/lab_pin.sym} 2470 400 0 1 {name=l108 lab=VSS}
T {nand pull-up} 2640 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -200 0 0 {name=MBP2
W=2.5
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
C {devices/lab_pin.sym} 2720 -230 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l110 lab=RB}
C {devices/lab_pin.sym} 2720 -170 0 1 {name=l111 lab=QB}
C {devices/lab_pin.sym} 2720 -200 0 1 {name=l112 lab=VDD}
T {series stack} 2640 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=MBN2
W=1.5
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
C {devices/lab_pin.sym} 2720 570 0 1 {name=l113 lab=mb2}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l114 lab=RB}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l116 lab=VSS}
T {drives one buf_2} 2890 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2950 -200 0 0 {name=MOP0
W=1.5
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
C {devices/lab_pin.sym} 2970 -230 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 2930 -200 0 0 {name=l118 lab=QB}
C {devices/lab_pin.sym} 2970 -170 0 1 {name=l119 lab=D}
C {devices/lab_pin.sym} 2970 -200 0 1 {name=l120 lab=VDD}
T {copy of the q gate} 2890 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2950 200 0 0 {name=MON0
W=1.5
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
C {devices/lab_pin.sym} 2970 170 0 1 {name=l121 lab=D}
C {devices/lab_pin.sym} 2930 200 0 0 {name=l122 lab=QB}
C {devices/lab_pin.sym} 2970 230 0 1 {name=l123 lab=dn}
C {devices/lab_pin.sym} 2970 200 0 1 {name=l124 lab=VSS}
T {set pulls D high} 3140 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3200 -200 0 0 {name=MOP1
W=1.5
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
C {devices/lab_pin.sym} 3220 -230 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l126 lab=SB}
C {devices/lab_pin.sym} 3220 -170 0 1 {name=l127 lab=D}
C {devices/lab_pin.sym} 3220 -200 0 1 {name=l128 lab=VDD}
T {stack} 3140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=MON1
W=1.5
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
C {devices/lab_pin.sym} 3220 170 0 1 {name=l129 lab=dn}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l130 lab=SB}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l132 lab=VSS}
