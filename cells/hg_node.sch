v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p0 lab=VIN}
C {devices/ipin.sym} -300 -380 0 0 {name=p1 lab=VREF}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=VG}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=HOLD}
C {devices/iopin.sym} -300 -320 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=VG}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VSS}
T {sink, l 1u for output resistance} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 -400 0 0 {name=M2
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
C {devices/lab_pin.sym} 240 -430 0 1 {name=l5 lab=VIN}
C {devices/lab_pin.sym} 200 -400 0 0 {name=l6 lab=HOLD}
C {devices/lab_pin.sym} 240 -370 0 1 {name=l7 lab=VREF}
C {devices/lab_pin.sym} 240 -400 0 1 {name=l8 lab=VSS}
T {clamp, holds 40 uA of light within 40 mV} 260 -360 0 0 0.2 0.2 {}
