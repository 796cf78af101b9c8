source layout/common.tcl

load hg_segclk -silent
units internal
snap internal

# the a path is the mirror of the b path about x = 0, so that ga and gb, and gab and
# gbb, see equal wires; the lck gates sit beyond the b path
set ptop 5.2
set rail(VSS) {-5.6 -5.1}
set rail(VDD) {10.8 11.4}
array set track {
    gate,VDD 0.9 gate,LEN 0.9
    gate,VSS 1.5 gate,PHB 1.5
    gate,PHA 2.1 gate,PHL 2.1
    gate,a1 2.7 gate,b1 2.7 gate,l1 2.7
    gate,a2 3.3 gate,b2 3.3
    gate,a3 3.9 gate,b3 3.9
    n,GA -3.3 n,GB -3.3 n,a2 -3.3 n,b2 -3.3 n,a1 -3.3 n,nbn -3.3 n,nl_m -3.3 n,LCK -3.3
    n,a3 -3.9 n,b3 -3.9 n,b1 -3.9 n,l1 -3.9
    n,GAB -4.5 n,GBB -4.5
    p,GA 9.0 p,GB 9.0 p,a2 9.0 p,b2 9.0 p,b1 9.0 p,na_m 9.0 p,l1 9.0
    p,a3 9.6 p,b3 9.6 p,a1 9.6 p,LCK 9.6
    p,GAB 10.2 p,GBB 10.2
}
array set link {
    GA -1.84 GB 1.84 GAB -6.9 GBB 6.9
    a3 -2.6 b3 2.6 a2 -3.6 b2 3.6 a1 -4.8 b1 4.8
    l1 9.6 LCK 12
}

# output stages next to the axis, then the pass gates that time gab and gbb, then the
# inverters and the first gates
nmos MNA4 1.2 0.15 -0.6 GA a3 VSS
nmos MNB4 1.2 0.15 0.6 VSS b3 GB
pmos MPA4 pfet_01v8_hvt 3.5 -0.6 GA a3 VDD
pmos MPB4 pfet_01v8_hvt 3.5 0.6 VDD b3 GB
nmos MNA5 0.65 0.15 -1.8 a3 VDD GAB
nmos MNB5 0.65 0.15 1.8 GBB VDD b3
pmos MPA5 pfet_01v8 1.3 -1.8 a3 VSS GAB
pmos MPB5 pfet_01v8 1.3 1.8 GBB VSS b3
nmos MNA3 1.0 0.15 -3 VSS a2 a3
nmos MNB3 1.0 0.15 3 b3 b2 VSS
pmos MPA3 pfet_01v8 2.0 -3 VDD a2 a3
pmos MPB3 pfet_01v8 2.0 3 b3 b2 VDD
nmos MNA2 1.0 0.15 -4.2 VSS a1 a2
nmos MNB2 1.0 0.15 4.2 b2 b1 VSS
pmos MPA2 pfet_01v8_hvt 2.9 -4.2 VDD a1 a2
pmos MPB2 pfet_01v8_hvt 2.9 4.2 b2 b1 VDD

# first gates: an inverter with a stacked pull-up and an off pull-down on the a side,
# so that it loads pha as the nand on the b side does
nmos MNNAA 1.0 0.15 -5.4 VSS PHA a1
nmos MNNAB 1.0 0.15 -6.6 VSS VSS a1
pmos MPNAA pfet_01v8 2.6 -5.4 VDD PHA na_m
pmos MPNAB pfet_01v8 2.6 -6.6 a1 VSS na_m
nmos MNNBA 2.0 0.15 5.4 b1 PHA nbn
nmos MNNBB 2.0 0.15 6.6 nbn PHB VSS
pmos MPNBA pfet_01v8 1.3 5.4 b1 PHA VDD
pmos MPNBB pfet_01v8 1.3 6.6 b1 PHB VDD

# lck gate, and its driver in three fingers
nmos MNNLA 1.3 0.15 7.8 l1 LEN nl_m
nmos MNNLB 1.3 0.15 9 nl_m PHL VSS
pmos MPNLA pfet_01v8 1.3 7.8 VDD LEN l1
pmos MPNLB pfet_01v8 1.3 9 l1 PHL VDD
nmos MNL2 1.95 0.15 11.4 VSS l1 LCK
pmos MPL2A pfet_01v8_hvt 1.95 10.2 LCK l1 VDD
pmos MPL2B pfet_01v8_hvt 1.95 11.4 VDD l1 LCK
pmos MPL2C pfet_01v8_hvt 1.95 12.6 LCK l1 VDD

# vss gate track down the axis on m1, vdd gate track up the axis on m3
via1 0 1.5
lappend span(gate,VSS) 0
rect m1 -0.115 -5.6 0.115 1.5
contact via2 0 0.9 0.28
lappend span(gate,VDD) 0
contact via2 0 11.1 0.28
via1 0 11.1
rect m3 -0.15 0.9 0.15 11.1

draw_links

# outputs on m3 down to the lower edge, where hg_sample takes them
foreach net {GA GB GAB GBB} {
    set x $link($net)
    rect m3 [expr {$x - 0.15}] -6.4 [expr {$x + 0.15}] $track(n,$net)
}
rect m3 11.85 -6.4 12.15 -3.3

# input stubs
lappend span(gate,PHB) 7.2
lappend span(gate,LEN) 8.4
lappend span(gate,PHL) 8.4
draw_tracks

# substrate ring and n-well ring, tied where vss and vdd jumpers cross them
box -7.6um -2.75um 13.6um 0.9um
sky130::subconn_guard_draw
box -7.6um 4.3um 13.6um 9.3um
sky130::nwell_draw
foreach x {-3.22 3.22 9.22} { contact mcon $x -2.75 0.17 }
foreach x {-3.22 3.22 10.42} { contact mcon $x 9.3 0.17 }

rect m1 -8 -5.6 14 -5.1
rect m1 -8 10.8 14 11.4

port_label VDD m1 -8 10.8 14 11.4
port_label VSS m1 -8 -5.6 14 -5.1
port_label PHA m2 -0.4 1.95 0.4 2.25
port_label PHB m2 6.9 1.35 7.2 1.65
port_label PHL m2 8.4 1.95 8.7 2.25
port_label LEN m2 8.1 0.75 8.4 1.05
port_label GA m3 -1.99 -6.4 -1.69 -6
port_label GB m3 1.69 -6.4 1.99 -6
port_label GAB m3 -7.05 -6.4 -6.75 -6
port_label GBB m3 6.75 -6.4 7.05 -6
port_label LCK m3 11.85 -6.4 12.15 -6

select top cell
gds write build/layout/hg_segclk.gds
quit -noprompt
