source layout/common.tcl

load hg_node -silent
units internal
snap internal

set ptop 3.4
set rail(VSS) {-7.8 -7.3}
set rail(VDD) {13.9 14.5}
array set track {
    gate,VG 0.9
    gate,HOLD 1.5
    gate,HOLD_B 2.1
    n,VIN -5.4 n,HOLD_B -5.4
    n,VREF -6
    p,VREF 12.7
    p,HOLD_B 13.3
}
array set link {
    VREF 2.5 HOLD_B 3.9
}

# sink, n clamp and the hold inverter
nmos M1 4 1 0 VSS VG VIN
nmos M2 4 0.15 1.8 VIN HOLD VREF
nmos M4 0.42 0.15 3.2 HOLD_B HOLD VSS
pmos M5 pfet_01v8_hvt 0.84 3.2 HOLD_B HOLD VDD

# p clamp in two fingers with vin on the middle stripe; the generator alternates the
# gate contacts at this length, so the gates are joined under the diffusion and the
# top contact only gets padded
device M3 pfet_01v8 1.8 [expr {$ptop + 4}] {w 8 l 0.15 nf 2 guard 0}
set bottom [expr {$ptop - 0.485}]
rect poly 1.395 $bottom 2.205 [expr {$ptop - 0.13}]
jumper gate HOLD_B 1.56 [expr {$ptop - 0.205}]
rect m1 1.895 [expr {$ptop + 8.205}] 2.185 [expr {$ptop + 8.505}]

# the contacts block the middle stripe above and below, so vin leaves it on m3 and the
# outer vref stripes are strapped on m2
jumper p VREF 1.32 [expr {$ptop + 4}]
via1 1.32 9.5
via1 2.28 9.5
rect m2 1.32 9.37 2.28 9.63
via1 1.8 7
rect m2 1.66 6.87 1.94 7.79
contact via2 1.8 7.6 0.28
contact via2 1.8 $track(n,VIN) 0.28
lappend span(n,VIN) 1.8
rect m3 1.65 $track(n,VIN) 1.95 7.6

draw_links

# port stubs
lappend span(gate,VG) -0.6
lappend span(gate,HOLD) 4.4
draw_tracks

# substrate ring and n-well ring, tied where vss and vdd jumpers cross them
box -1.6um -4.8um 4.6um 0.9um
sky130::subconn_guard_draw
box -1.6um 2.5um 4.6um 12.2um
sky130::nwell_draw
foreach x {-0.645 3.42} { contact mcon $x -4.8 0.17 }
contact mcon 3.42 12.2 0.17

rect m1 -2 -7.8 5 -7.3
rect m1 -2 13.9 5 14.5

port_label VDD m1 -2 13.9 5 14.5
port_label VSS m1 -2 -7.8 5 -7.3
port_label VIN m3 1.65 -0.6 1.95 -0.2
port_label VREF m3 2.35 -0.6 2.65 -0.2
port_label VG m2 -0.6 0.75 -0.3 1.05
port_label HOLD m2 4.1 1.35 4.4 1.65

select top cell
gds write build/layout/hg_node.gds
quit -noprompt
