v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -300 -340 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -300 -320 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -300 -300 0 0 {name=p6 lab=VBN}
C {devices/ipin.sym} -300 -280 0 0 {name=p7 lab=PDB}
T {pair 1.6 um2 in weak inversion, f_t 20 f_c at ss_hot} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1
W=1.6
L=1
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
C {devices/lab_pin.sym} 20 -230 0 1 {name=l8 lab=MIRROR}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l9 lab=INP}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l10 lab=TAIL}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l11 lab=VSS}
T {pair 1.6 um2 in weak inversion, f_t 20 f_c at ss_hot} 340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M2
W=1.6
L=1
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
C {devices/lab_pin.sym} 320 -230 0 1 {name=l12 lab=OUT}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l13 lab=INN}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l14 lab=TAIL}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l15 lab=VSS}
T {mirror 4.5 um2, long for matching, pole near 30 MHz} 40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M3
W=1.5
L=3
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
C {devices/lab_pin.sym} 20 -430 0 1 {name=l16 lab=HEAD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l17 lab=MIRROR}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l18 lab=MIRROR}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l19 lab=VDD}
T {mirror 4.5 um2, long for matching, pole near 30 MHz} 340 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M4
W=1.5
L=3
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
C {devices/lab_pin.sym} 320 -430 0 1 {name=l20 lab=HEAD}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l21 lab=MIRROR}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l22 lab=OUT}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l23 lab=VDD}
T {tail 0.3 uA, one unit of the bias diode} 190 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 0 0 0 {name=M5
W=1
L=8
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
C {devices/lab_pin.sym} 170 -30 0 1 {name=l24 lab=TAIL}
C {devices/lab_pin.sym} 130 0 0 0 {name=l25 lab=VBN}
C {devices/lab_pin.sym} 170 30 0 1 {name=l26 lab=FOOT}
C {devices/lab_pin.sym} 170 0 0 1 {name=l27 lab=VSS}
T {tail off in power-down} 190 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 200 0 0 {name=M6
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
C {devices/lab_pin.sym} 170 170 0 1 {name=l28 lab=FOOT}
C {devices/lab_pin.sym} 130 200 0 0 {name=l29 lab=PDB}
C {devices/lab_pin.sym} 170 230 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 170 200 0 1 {name=l31 lab=VSS}
T {header, breaks the path to a low out} 190 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 -600 0 0 {name=M7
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
C {devices/lab_pin.sym} 170 -630 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 130 -600 0 0 {name=l33 lab=PDB_B}
C {devices/lab_pin.sym} 170 -570 0 1 {name=l34 lab=HEAD}
C {devices/lab_pin.sym} 170 -600 0 1 {name=l35 lab=VDD}
T {minimum inverter} 640 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M8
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
C {devices/lab_pin.sym} 620 -430 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l37 lab=PDB}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l38 lab=PDB_B}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l39 lab=VDD}
T {minimum inverter} 640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M9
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
C {devices/lab_pin.sym} 620 -230 0 1 {name=l40 lab=PDB_B}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l41 lab=PDB}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l43 lab=VSS}
