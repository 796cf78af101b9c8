v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=VIN}
C {devices/iopin.sym} -300 -360 0 0 {name=p3 lab=VG}
C {devices/iopin.sym} -300 -340 0 0 {name=p4 lab=VC}
C {devices/ipin.sym} -300 -320 0 0 {name=p5 lab=VREF}
C {devices/ipin.sym} -300 -300 0 0 {name=p6 lab=PRE}
C {devices/ipin.sym} -300 -280 0 0 {name=p7 lab=ACQ}
C {devices/ipin.sym} -300 -260 0 0 {name=p8 lab=PDB}
C {devices/iopin.sym} -300 -240 0 0 {name=p9 lab=VSS}
T {rz 33k, zero near 0.9 MHz; 40k left 49.7 deg at ff with high resistors, cold} 30 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R1
W=0.69
L=70
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l8 lab=VG}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l9 lab=VC}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=VSS}
T {co 5.4 pf, also the acquisition's hold capacitor} 330 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l11 lab=VC}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l12 lab=VSS}
T {preset to vref, above the sink's v_gs at any light, so the acquisition starts by discharging co; lvt so it conducts at 1.62 V} 40 40 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 lab=VREF}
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
C {devices/lab_pin.sym} 320 70 0 1 {name=l17 lab=VREF}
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
T {acquisition gate, sink diode-connected through co; lvt for under 12k at 0.7 to 1.0 V, small so its charge moves co by well under 1 mV} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M8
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l41 lab=VIN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l42 lab=ACQ}
C {devices/lab_pin.sym} 20 430 0 1 {name=l43 lab=VC}
C {devices/lab_pin.sym} 20 400 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=M9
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
C {devices/lab_pin.sym} 320 370 0 1 {name=l45 lab=VC}
C {devices/lab_pin.sym} 280 400 0 0 {name=l46 lab=ACQ_B}
C {devices/lab_pin.sym} 320 430 0 1 {name=l47 lab=VIN}
C {devices/lab_pin.sym} 320 400 0 1 {name=l48 lab=VDD}
T {minimum inverter} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M10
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
C {devices/lab_pin.sym} 620 370 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 580 400 0 0 {name=l50 lab=ACQ}
C {devices/lab_pin.sym} 620 430 0 1 {name=l51 lab=ACQ_B}
C {devices/lab_pin.sym} 620 400 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M11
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
C {devices/lab_pin.sym} 920 370 0 1 {name=l53 lab=ACQ_B}
C {devices/lab_pin.sym} 880 400 0 0 {name=l54 lab=ACQ}
C {devices/lab_pin.sym} 920 430 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 920 400 0 1 {name=l56 lab=VSS}
