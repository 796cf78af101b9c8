source layout/common.tcl

load hg_sample -silent
units internal
snap internal

# samplers mirrored about the vin spine, one well on vin
set sampler {w 0.75 l 0.15 nf 2 guard 0}
device MSA pfet_01v8 -1.6 40 $sampler h
device MSB pfet_01v8 1.6 40 $sampler
box -2.9um 38.9um 2.9um 41.6um
sky130::nwell_draw
contact mcon 0 41.6 0.17
via1 0 41.6

foreach side {-1 1} {
    # the generator contacts the two fingers at opposite ends: join the gates over the
    # shared drain, and pad the unused bottom contact to the minimum m1 area
    rect poly [expr {$side * 1.6 - 0.405}] 40.505 [expr {$side * 1.6 + 0.405}] 40.86
    rect m1 [expr {$side * 1.36 - 0.145}] 39.12 [expr {$side * 1.36 + 0.145}] 39.42
    foreach x {1.12 2.08} { via1 [expr {$side * $x}] 40.25 }
    set gate [expr {$side * 1.84}]
    rect m1 [expr {$gate - 0.145}] 40.58 [expr {$gate + 0.145}] 41.23
    via1 $gate 41.1
    rect m2 [expr {$gate - 0.15}] 41.1 [expr {$gate + 0.15}] 44
    via1 [expr {$side * 1.6}] 39.75
}
rect m2 -2.21 40.12 2.21 40.38
rect m2 -0.2 40.12 0.2 44

# vdd shields between the vin spine and the gate lines
foreach x {-0.9 0.9} {
    rect m2 [expr {$x - 0.15}] 40.6 [expr {$x + 0.15}] 44
    via1 $x 43
}

# dummies on the hold nodes, own wells on vdd
set dummy {w 0.75 l 0.15 nf 1 guard 0}
device MDA pfet_01v8 -5.9 40 $dummy
device MDB pfet_01v8 5.9 40 $dummy
foreach side {-1 1} {
    set x [expr {$side * 5.9}]
    box [expr {$x - 1.1}]um 38.9um [expr {$x + 1.1}]um 41.6um
    sky130::nwell_draw
    contact mcon [expr {$side * 6.6}] 41.6 0.17
    rect m1 [expr {$side * 6.6 - 0.115}] 41.6 [expr {$side * 6.6 + 0.115}] 42.8
    via1 [expr {$x - 0.22}] 40
    via1 [expr {$x + 0.22}] 40
    rect m2 [expr {$x - 0.38}] 39.87 [expr {$x + 0.38}] 40.13
    rect m1 [expr {$x - 0.145}] 39.12 [expr {$x + 0.145}] 39.42
    rect m1 [expr {$x - 0.145}] 40.58 [expr {$x + 0.145}] 41.23
    via1 $x 41.1
    rect m2 [expr {$x - 0.15}] 41.1 [expr {$x + 0.15}] 44

    # hold node down to the dummy and the pair
    set hold [expr {$side * 1.6}]
    rect m2 [expr {min($hold, $x) - 0.15}] 39.1 [expr {max($hold, $x) + 0.15}] 39.4
    rect m2 [expr {$x - 0.15}] 39.1 [expr {$x + 0.15}] 40
    rect m2 [expr {$hold - 0.15}] [expr {$side < 0 ? 35.8 : 37}] [expr {$hold + 0.15}] 39.75
}

# pair and cascodes as d a b b a d, each device in two 2 um halves
set pair {w 2 l 0.5 nf 1 guard 0 topc 1 botc 0}
set cascode {w 2 l 0.15 nf 1 guard 0 topc 0 botc 1}
foreach {name x} {MPD1 -4 MPA1 -2.4 MPB1 -0.8 MPB2 0.8 MPA2 2.4 MPD2 4} {
    device $name nfet_01v8 $x 34 $pair
}
foreach {name x} {MCD1 -3.4 MCA1 -2.225 MCB1 -0.975 MCB2 0.975 MCA2 2.225 MCD2 3.4} {
    device $name nfet_01v8 $x 30.8 $cascode
}
box -5.2um 15.6um 5.2um 36.4um
sky130::subconn_guard_draw

foreach side {-1 1} {
    foreach x {0.405 2.795} { via1 [expr {$side * $x}] 34 }
    foreach {x y} {1.195 34.55 2.005 33.45} {
        set x [expr {$side * $x}]
        rect m1 [expr {$x - 0.115}] 31.9 [expr {$x + 0.115}] 32.9
        via1 $x $y
    }
    via1 [expr {$side * 2.445}] 31.4
    via1 [expr {$side * 0.755}] 30.5

    # dummies shorted to the substrate ring, which meets the vss column on the left
    set end [expr {$side < 0 ? -6.65 : 5.3}]
    set x [expr {$side * 4}]
    rect m1 [expr {$x - 0.51}] 32.845 [expr {$x + 0.51}] 35.235
    rect m1 [expr {min($x, $end)}] 34 [expr {max($x, $end)}] 34.3
    contact mcon [expr {$side * 5.2}] 34.15 0.17
    set x [expr {$side * 3.4}]
    rect m1 [expr {$x - 0.335}] 29.565 [expr {$x + 0.335}] 31.955
    rect m1 [expr {min($x, $end)}] 30.8 [expr {max($x, $end)}] 31.1
    contact mcon [expr {$side * 5.2}] 30.95 0.17
}
rect m2 -2.795 33.85 2.795 34.15

# xa and xb straps of equal length on either side of the common source
rect m2 -2.005 33.3 2.005 33.6
rect m2 -2.005 34.4 2.005 34.7
rect m2 -3.8 31.25 15.75 31.55
rect m2 -3.8 30.35 15.75 30.65

# ha on m2 to the a gates, hb on m1 to the b gates
foreach x {-2.4 2.4} {
    rect m1 [expr {$x - 0.23}] 35.005 [expr {$x + 0.23}] 35.88
    via1 $x 35.75
}
rect m2 -2.4 35.65 2.4 35.95
rect m1 -1.03 35.005 1.73 35.235
via1 1.6 37
rect m1 1.47 35.005 1.73 37

# cascode gates to vdd
rect m1 -2.37 29.565 2.37 29.795
rect m1 -0.15 28.55 0.15 29.795
rect m1 -0.15 28.55 18.6 28.85

# tail in six fingers under the pair
device MT nfet_01v8 0 21.5 {w 9 l 1 nf 6 guard 0 topc 1 botc 0}
rect m1 -3.705 26.005 3.705 26.235
via1 -3.4 26.12
rect m2 -12 25.97 -3.4 26.27
foreach x {-2.58 0 2.58} { via1 $x 24 }
rect m2 -2.58 23.85 2.58 24.15
foreach x {-3.87 -1.29 1.29 3.87} { rect m1 [expr {$x - 0.115}] 16 [expr {$x + 0.115}] 16.9 }
rect m1 -6.65 16 3.985 16.3
contact mcon -5.2 16.15 0.17

# common source on m3 down the axis, across the cascode straps, then m4 to the top plate
contact via2 0 34 0.28
contact via2 0 24 0.28
rect m3 -0.15 15.04 0.15 34
contact via3 0 15.2 0.32
rect m4 -0.16 13 0.16 15.36

# 1 pF on the common source, bottom plate on vss
device CS cap_mim_m3_1 0 2.4 {w 22 l 22}
rect m3 -13 -8.8 -11.9 -4
contact via2 -12.45 -8.45 0.28
rect m2 -12.6 -9.9 -12.3 -8.45
via1 -12.45 -9.8

# loads side by side between dummies
device RL res_high_po_0p69 15 15.5 {w 0.69 l 30 nx 4 guard 0}
via1 14.415 31.4
via1 15.585 30.5
rect m1 12.3 -1.55 18.6 -1
rect m1 12.3 -1.55 12.6 32.55
rect m1 12.3 31.9 13.54 32.55
rect m1 16.46 31.9 18.6 32.55

# rails
rect m1 18 -1.55 18.6 43.4
rect m1 -7.6 42.6 18.6 43.4
rect m1 -13 -10.2 19 -9.4
rect m1 -6.8 -10.2 -6.5 34.3

port_label VDD m1 -7.6 42.6 18.6 43.4
port_label VSS m1 -13 -10.2 19 -9.4
port_label VIN m2 -0.2 43.6 0.2 44
port_label GA m2 -1.99 43.6 -1.69 44
port_label GB m2 1.69 43.6 1.99 44
port_label GAB m2 -6.05 43.6 -5.75 44
port_label GBB m2 5.75 43.6 6.05 44
port_label VBN m2 -12 25.97 -11.6 26.27
port_label OUTP m2 13.9 31.25 14.415 31.55
port_label OUTN m2 15 30.35 15.585 30.65

select top cell
gds write build/layout/hg_sample.gds
quit -noprompt
