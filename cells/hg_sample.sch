v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=VIN}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=GA}
C {devices/ipin.sym} -300 -320 0 0 {name=p4 lab=GB}
C {devices/ipin.sym} -300 -300 0 0 {name=p5 lab=GAB}
C {devices/ipin.sym} -300 -280 0 0 {name=p6 lab=GBB}
C {devices/ipin.sym} -300 -260 0 0 {name=p7 lab=VBN}
C {devices/opin.sym} -300 -240 0 0 {name=p8 lab=OUTP}
C {devices/opin.sym} -300 -220 0 0 {name=p9 lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MSA
W=3.0
L=0.15
nf=4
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
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=GA}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=HA}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VIN}
T {sampler a, standard vt for a fifth of the lvt charge mismatch, 3 um so it still tracks at 0.9 V and ss_cold, well on vin} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 -400 0 0 {name=MDA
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
C {devices/lab_pin.sym} 240 -430 0 1 {name=l5 lab=HA}
C {devices/lab_pin.sym} 200 -400 0 0 {name=l6 lab=GAB}
C {devices/lab_pin.sym} 240 -370 0 1 {name=l7 lab=HA}
C {devices/lab_pin.sym} 240 -400 0 1 {name=l8 lab=VDD}
T {dummy, half the sampler's channel, in its own well on vdd so its junctions do not couple ha to vin} 260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -400 0 0 {name=MSB
W=3.0
L=0.15
nf=4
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
C {devices/lab_pin.sym} 460 -430 0 1 {name=l9 lab=VIN}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l10 lab=GB}
C {devices/lab_pin.sym} 460 -370 0 1 {name=l11 lab=HB}
C {devices/lab_pin.sym} 460 -400 0 1 {name=l12 lab=VIN}
T {sampler b, same as a} 480 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -400 0 0 {name=MDB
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
C {devices/lab_pin.sym} 680 -430 0 1 {name=l13 lab=HB}
C {devices/lab_pin.sym} 640 -400 0 0 {name=l14 lab=GBB}
C {devices/lab_pin.sym} 680 -370 0 1 {name=l15 lab=HB}
C {devices/lab_pin.sym} 680 -400 0 1 {name=l16 lab=VDD}
T {dummy, same as on ha} 700 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -400 0 0 {name=MPA
W=8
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
C {devices/lab_pin.sym} 900 -430 0 1 {name=l17 lab=XA}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l18 lab=HA}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l19 lab=CS}
C {devices/lab_pin.sym} 900 -400 0 1 {name=l20 lab=VSS}
T {pair, always on so the hold and decision loads are equal} 920 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=MPB
W=8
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
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l21 lab=XB}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l22 lab=HB}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l23 lab=CS}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l24 lab=VSS}
T {4 um2, offset traded against the re-track charge of its gate} 1140 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RA
W=0.69
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l26 lab=OUTP}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l27 lab=VSS}
T {13k, gain near 3.5} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 -200 0 0 {name=RB
W=0.69
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 -200 0 0 {name=MT
W=54
L=1
nf=6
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
C {devices/lab_pin.sym} 460 -230 0 1 {name=l31 lab=CS}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l32 lab=VBN}
C {devices/lab_pin.sym} 460 -170 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l34 lab=VSS}
T {68 uA, gain near 3 at ss_hot so the latch's offset counts less} 480 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -200 0 0 {name=CS model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -230 0 0 {name=l35 lab=CS}
C {devices/lab_pin.sym} 660 -170 0 0 {name=l36 lab=VSS}
T {1 pF keeps the common source still while one side tracks} 700 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -200 0 0 {name=MCA
W=4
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
C {devices/lab_pin.sym} 900 -230 0 1 {name=l37 lab=OUTP}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l39 lab=XA}
C {devices/lab_pin.sym} 900 -200 0 1 {name=l40 lab=VSS}
T {cascode, gate on vdd, keeps the outputs and the latch kick off the held gates} 920 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=MCB
W=4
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
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l41 lab=OUTN}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l43 lab=XB}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l44 lab=VSS}
