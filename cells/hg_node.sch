v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=VREF}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=VG}
C {devices/ipin.sym} -300 -320 0 0 {name=p4 lab=HOLD}
C {devices/iopin.sym} -300 -300 0 0 {name=p5 lab=VSS}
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
T {clamp, n side} 260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -400 0 0 {name=M3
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -430 0 1 {name=l9 lab=VREF}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l10 lab=HOLD_B}
C {devices/lab_pin.sym} 460 -370 0 1 {name=l11 lab=VIN}
C {devices/lab_pin.sym} 460 -400 0 1 {name=l12 lab=VDD}
T {clamp, p side carries 40 uA of light at 1.62 V} 480 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -400 0 0 {name=M4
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
C {devices/lab_pin.sym} 680 -430 0 1 {name=l13 lab=HOLD_B}
C {devices/lab_pin.sym} 640 -400 0 0 {name=l14 lab=HOLD}
C {devices/lab_pin.sym} 680 -370 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 680 -400 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 -400 0 0 {name=M5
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
C {devices/lab_pin.sym} 900 -430 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l18 lab=HOLD}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l19 lab=HOLD_B}
C {devices/lab_pin.sym} 900 -400 0 1 {name=l20 lab=VDD}
T {high vt: off in power-down} 920 -360 0 0 0.2 0.2 {}
