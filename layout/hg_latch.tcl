source layout/common.tcl

load hg_latch -silent
units internal
snap internal

# n diffusions end at y = 0 with gate contacts above, p diffusions start at y = 6.2
# with gate contacts below; gates meet m2 tracks in the channel between the rows,
# sources and drains meet tracks above and below, and m3 links join the channels
set ptop 6.2
set rail(VSS) {-9.8 -9.3}
set rail(VDD) {11 11.6}
array set track {
    gate,INP 1.5 gate,AM 1.5 gate,Q 1.5
    gate,INN 2.1 gate,AP 2.1 gate,QB 2.1
    gate,RB 2.7
    gate,OUTM 3.3 gate,LEN 3.3
    gate,OUTP 3.9
    gate,LCK 4.5
    gate,SB 5.1
    n,XM -7.3 n,SB -7.3 n,AP -7.3 n,Q -7.3 n,mb1 -7.3 n,D -7.3
    n,TAIL -7.9 n,OUTM -7.9 n,OUTP -7.9 n,AM -7.9 n,RB -7.9 n,ma1 -7.9 n,mb2 -7.9 n,dn -7.9
    n,XP -8.5 n,QB -8.5
    p,XM 9.9 p,XP 9.9 p,AM 9.9 p,AP 9.9 p,Q 9.9 p,D 9.9
    p,OUTM 10.5 p,OUTP 10.5 p,SB 10.5 p,RB 10.5 p,QB 10.5
}
array set link {
    XM -3.6 XP 3.6 OUTM -7 OUTP 7 AM -8.4 AP 8.4 SB -9.6 RB 9.6 Q 10.8 QB 12 D 16.8
}

# strongarm, mirrored about x = 0; input halves as d a b b a d, dummies shorted
# under one m1 plate, tail in two 4 um halves
nmos MD1 6 0.5 -4 VSS VSS VSS
nmos MD2 6 0.5 4 VSS VSS VSS
foreach x {-4 4} { rect m1 [expr {$x - 0.51}] -6.155 [expr {$x + 0.51}] 0.39 }
nmos M1A 6 0.5 -2.4 TAIL INP XM
nmos M2A 6 0.5 -0.8 XP INN TAIL
nmos M2B 6 0.5 0.8 TAIL INN XP
nmos M1B 6 0.5 2.4 XM INP TAIL
nmos M11A 4 0.15 -5.4 VSS LCK TAIL
nmos M11B 4 0.15 5.4 TAIL LCK VSS
nmos M3 2 0.15 -6.6 OUTM OUTP XM
nmos M4 2 0.15 6.6 XP OUTM OUTP
pmos M9 pfet_01v8 0.5 -3 XM LCK VDD
pmos M7 pfet_01v8 0.5 -1.8 OUTM LCK VDD
pmos M5 pfet_01v8 1.5 -0.6 VDD OUTP OUTM
pmos M6 pfet_01v8 1.5 0.6 OUTP OUTM VDD
pmos M8 pfet_01v8 0.5 1.8 VDD LCK OUTP
pmos M10 pfet_01v8 0.5 3 VDD LCK XP

# xm and xp tracks of equal length on either side of the tail track, and xm jumpers
# as long as the xp ones, so that their wiring matches
lappend span(n,XM) 6.38
lappend span(n,XP) -6.38
foreach x {-6.38 -2.005 2.005} { rect m1 [expr {$x - 0.115}] -8.5 [expr {$x + 0.115}] -7.3 }

# a second lck track under outm, so that the clock edge couples into outm and outp alike
foreach x {-5.4 5.4} { via1 $x 2.7 }
rect m2 -5.4 2.55 5.4 2.85

# isolation inverters beside their own side of the strongarm
nmos MIMN 0.42 0.15 -7.8 VSS OUTM AM
nmos MJMN 1 0.15 -9 VSS AM SB
nmos MIPN 0.42 0.15 7.8 AP OUTP VSS
nmos MJPN 1 0.15 9 RB AP VSS
pmos MIMP pfet_01v8_hvt 2 -7.8 VDD OUTM AM
pmos MJMP pfet_01v8 1 -9 VDD AM SB
pmos MIPP pfet_01v8_hvt 2 7.8 AP OUTP VDD
pmos MJPP pfet_01v8 1 9 RB AP VDD

# sr latch and output nand
nmos MAN0 1.5 0.15 10.2 Q QB ma1
nmos MAN1 1.5 0.15 11.4 ma1 SB VSS
nmos MBN0 1.5 0.15 12.6 QB Q mb1
nmos MBN1 1.5 0.15 13.8 mb1 LEN mb2
nmos MBN2 1.5 0.15 15 mb2 RB VSS
nmos MON0 1.5 0.15 16.2 D QB dn
nmos MON1 1.5 0.15 17.4 dn SB VSS
pmos MAP0 pfet_01v8_hvt 2.5 10.2 Q QB VDD
pmos MAP1 pfet_01v8_hvt 2.5 11.4 Q SB VDD
pmos MBP0 pfet_01v8 2.5 12.6 QB Q VDD
pmos MBP1 pfet_01v8 2.5 13.8 QB LEN VDD
pmos MBP2 pfet_01v8 2.5 15 QB RB VDD
pmos MOP0 pfet_01v8_hvt 1.5 16.2 D QB VDD
pmos MOP1 pfet_01v8_hvt 1.5 17.4 D SB VDD

draw_links

# len runs out to its pin at the right edge
lappend span(gate,LEN) 19
draw_tracks

# substrate ring and n-well ring, tied where the m11 sources and m9, m10 sources cross them
box -10.2um -6.8um 18.2um 0.9um
sky130::subconn_guard_draw
box -10.2um 5.3um 18.2um 9.4um
sky130::nwell_draw
foreach x {-5.62 5.62} { contact mcon $x -6.8 0.17 }
foreach x {-2.78 2.78} { contact mcon $x 9.4 0.17 }

rect m1 -10.4 -9.8 18.4 -9.3
rect m1 -10.4 11 18.4 11.6

port_label VDD m1 -10.4 11 18.4 11.6
port_label VSS m1 -10.4 -9.8 18.4 -9.3
port_label INP m2 -0.4 1.35 0.4 1.65
port_label INN m2 -0.4 1.95 0.4 2.25
port_label LCK m2 -0.4 4.35 0.4 4.65
port_label LEN m2 18.6 3.15 19 3.45
port_label D m2 16.9 9.75 17.18 10.05

select top cell
gds write build/layout/hg_latch.gds
quit -noprompt
