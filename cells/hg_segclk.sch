v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=PHA}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=PHB}
C {devices/ipin.sym} -300 -320 0 0 {name=p4 lab=PHL}
C {devices/ipin.sym} -300 -300 0 0 {name=p5 lab=LEN}
C {devices/opin.sym} -300 -280 0 0 {name=p6 lab=GA}
C {devices/opin.sym} -300 -260 0 0 {name=p7 lab=GB}
C {devices/opin.sym} -300 -240 0 0 {name=p8 lab=GAB}
C {devices/opin.sym} -300 -220 0 0 {name=p9 lab=GBB}
C {devices/opin.sym} -300 -200 0 0 {name=p10 lab=LCK}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPNAA
W=2.6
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
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=PHA}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=na_m}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {a path: pha through a nor with one input low, then three inverters} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 -400 0 0 {name=MPNAB
W=2.6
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
C {devices/lab_pin.sym} 240 -430 0 1 {name=l5 lab=na_m}
C {devices/lab_pin.sym} 200 -400 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 240 -370 0 1 {name=l7 lab=a1}
C {devices/lab_pin.sym} 240 -400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 -400 0 0 {name=MNNAA
W=1.0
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
C {devices/lab_pin.sym} 460 -430 0 1 {name=l9 lab=a1}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l10 lab=PHA}
C {devices/lab_pin.sym} 460 -370 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 460 -400 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 -400 0 0 {name=MNNAB
W=1.0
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
C {devices/lab_pin.sym} 680 -430 0 1 {name=l13 lab=a1}
C {devices/lab_pin.sym} 640 -400 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 680 -370 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 680 -400 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 -400 0 0 {name=MPA2
W=2.9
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
C {devices/lab_pin.sym} 900 -430 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l18 lab=a1}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l19 lab=a2}
C {devices/lab_pin.sym} 900 -400 0 1 {name=l20 lab=VDD}
T {high vt: off in power-down} 920 -360 0 0 0.2 0.2 {}
T {unit inverters 0.65/1.3, one size in both paths} 1140 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=MNA2
W=1.0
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
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l21 lab=a2}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l22 lab=a1}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l24 lab=VSS}
T {a and b paths carry equal loads} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPA3
W=2.0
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
C {devices/lab_pin.sym} 20 -230 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l26 lab=a2}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l27 lab=a3}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 220 -200 0 0 {name=MNA3
W=1.0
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
C {devices/lab_pin.sym} 240 -230 0 1 {name=l29 lab=a3}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l30 lab=a2}
C {devices/lab_pin.sym} 240 -170 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 240 -200 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 -200 0 0 {name=MPA4
W=3.5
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
C {devices/lab_pin.sym} 460 -230 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l34 lab=a3}
C {devices/lab_pin.sym} 460 -170 0 1 {name=l35 lab=GA}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 660 -200 0 0 {name=MNA4
W=1.2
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
C {devices/lab_pin.sym} 680 -230 0 1 {name=l37 lab=GA}
C {devices/lab_pin.sym} 640 -200 0 0 {name=l38 lab=a3}
C {devices/lab_pin.sym} 680 -170 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 680 -200 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 -200 0 0 {name=MPA5
W=1.3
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
C {devices/lab_pin.sym} 900 -230 0 1 {name=l41 lab=a3}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l43 lab=GAB}
C {devices/lab_pin.sym} 900 -200 0 1 {name=l44 lab=VDD}
T {pass gate from a3, so gab falls as ga rises and the held node sees no spike} 920 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=MNA5
W=0.65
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
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l45 lab=GAB}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l47 lab=a3}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPNBA
W=1.3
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l50 lab=PHA}
C {devices/lab_pin.sym} 20 30 0 1 {name=l51 lab=b1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l52 lab=VDD}
T {b path: nand of pha and phb, so both samplers re-track when pha falls; series nfets twice as wide as a's} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 0 {name=MPNBB
W=1.3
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
C {devices/lab_pin.sym} 240 -30 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 200 0 0 0 {name=l54 lab=PHB}
C {devices/lab_pin.sym} 240 30 0 1 {name=l55 lab=b1}
C {devices/lab_pin.sym} 240 0 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=MNNBA
W=2.0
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
C {devices/lab_pin.sym} 460 -30 0 1 {name=l57 lab=b1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l58 lab=PHA}
C {devices/lab_pin.sym} 460 30 0 1 {name=l59 lab=nbn}
C {devices/lab_pin.sym} 460 0 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=MNNBB
W=2.0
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
C {devices/lab_pin.sym} 680 -30 0 1 {name=l61 lab=nbn}
C {devices/lab_pin.sym} 640 0 0 0 {name=l62 lab=PHB}
C {devices/lab_pin.sym} 680 30 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 680 0 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 0 0 0 {name=MPB2
W=2.9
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
C {devices/lab_pin.sym} 900 -30 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 860 0 0 0 {name=l66 lab=b1}
C {devices/lab_pin.sym} 900 30 0 1 {name=l67 lab=b2}
C {devices/lab_pin.sym} 900 0 0 1 {name=l68 lab=VDD}
T {same as the a path} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MNB2
W=1.0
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
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l69 lab=b2}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l70 lab=b1}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPB3
W=2.0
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l74 lab=b2}
C {devices/lab_pin.sym} 20 230 0 1 {name=l75 lab=b3}
C {devices/lab_pin.sym} 20 200 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 220 200 0 0 {name=MNB3
W=1.0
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
C {devices/lab_pin.sym} 240 170 0 1 {name=l77 lab=b3}
C {devices/lab_pin.sym} 200 200 0 0 {name=l78 lab=b2}
C {devices/lab_pin.sym} 240 230 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 240 200 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 200 0 0 {name=MPB4
W=3.5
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
C {devices/lab_pin.sym} 460 170 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 420 200 0 0 {name=l82 lab=b3}
C {devices/lab_pin.sym} 460 230 0 1 {name=l83 lab=GB}
C {devices/lab_pin.sym} 460 200 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=MNB4
W=1.2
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
C {devices/lab_pin.sym} 680 170 0 1 {name=l85 lab=GB}
C {devices/lab_pin.sym} 640 200 0 0 {name=l86 lab=b3}
C {devices/lab_pin.sym} 680 230 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 680 200 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 200 0 0 {name=MPB5
W=1.3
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
C {devices/lab_pin.sym} 900 170 0 1 {name=l89 lab=b3}
C {devices/lab_pin.sym} 860 200 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 900 230 0 1 {name=l91 lab=GBB}
C {devices/lab_pin.sym} 900 200 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MNB5
W=0.65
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
C {devices/lab_pin.sym} 1120 170 0 1 {name=l93 lab=GBB}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l95 lab=b3}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPNLA
W=1.3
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l98 lab=LEN}
C {devices/lab_pin.sym} 20 430 0 1 {name=l99 lab=l1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l100 lab=VDD}
T {lck = len and phl} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 400 0 0 {name=MPNLB
W=1.3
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
C {devices/lab_pin.sym} 240 370 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 200 400 0 0 {name=l102 lab=PHL}
C {devices/lab_pin.sym} 240 430 0 1 {name=l103 lab=l1}
C {devices/lab_pin.sym} 240 400 0 1 {name=l104 lab=VDD}
T {nand stacks 1.3, enough for the lck driver} 480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 400 0 0 {name=MNNLA
W=1.3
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
C {devices/lab_pin.sym} 460 370 0 1 {name=l105 lab=l1}
C {devices/lab_pin.sym} 420 400 0 0 {name=l106 lab=LEN}
C {devices/lab_pin.sym} 460 430 0 1 {name=l107 lab=nl_m}
C {devices/lab_pin.sym} 460 400 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 400 0 0 {name=MNNLB
W=1.3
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
C {devices/lab_pin.sym} 680 370 0 1 {name=l109 lab=nl_m}
C {devices/lab_pin.sym} 640 400 0 0 {name=l110 lab=PHL}
C {devices/lab_pin.sym} 680 430 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 680 400 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 400 0 0 {name=MPL2
W=5.85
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
C {devices/lab_pin.sym} 900 370 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 860 400 0 0 {name=l114 lab=l1}
C {devices/lab_pin.sym} 900 430 0 1 {name=l115 lab=LCK}
C {devices/lab_pin.sym} 900 400 0 1 {name=l116 lab=VDD}
T {drives the latch clock, high vt} 920 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=MNL2
W=1.95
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
C {devices/lab_pin.sym} 1120 370 0 1 {name=l117 lab=LCK}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l118 lab=l1}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l120 lab=VSS}
