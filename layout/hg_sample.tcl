source layout/common.tcl

load hg_sample -silent
units internal
snap internal

# samplers mirrored about the vin spine, one well on vin; vin on the outer and middle
# stripes, the hold node on the other two
set sampler {w 0.75 l 0.15 nf 4 guard 0}
device MSA pfet_01v8 -2.08 42 $sampler h
device MSB pfet_01v8 2.08 42 $sampler

# the well on vin is drawn tight, 0.18 um round the diffusion, and its one tap sits on
# the spine between the samplers: the gate straps and contacts stay outside it, where
# they couple to the substrate instead of into vin
box -3.35um 41.445um 3.35um 42.555um
paint nwell
box -0.085um 41.915um 0.085um 42.085um
paint nsc
box -0.165um 41.915um 0.165um 42.085um
paint li
box -0.205um 41.895um 0.205um 42.105um
paint nsd
contact mcon 0 42 0.17
via1 0 42

foreach side {-1 1} {
    # the generator contacts the fingers at alternate ends: join the gates over the
    # drains, and pad the unused bottom contacts to the minimum m1 area
    set x [expr {$side * 2.08}]
    rect poly [expr {$x - 0.885}] 42.505 [expr {$x + 0.885}] 42.86
    foreach dx {-0.72 0.24} {
        set pad [expr {$x + $side * $dx}]
        rect m1 [expr {$pad - 0.145}] 41.12 [expr {$pad + 0.145}] 41.42
    }
    foreach dx {-0.96 0 0.96} { via1 [expr {$x + $dx}] 42.25 }
    foreach dx {-0.48 0.48} { via1 [expr {$x + $dx}] 41.75 }
    rect m2 [expr {min($side * 1.6, $side * 2.56)}] 41.6 [expr {max($side * 1.6, $side * 2.56)}] 41.9
    set gate [expr {$side * 1.84}]
    rect m1 [expr {min($gate, $side * 2.8) - 0.145}] 42.58 [expr {max($gate, $side * 2.8) + 0.145}] 42.81
    rect m1 [expr {$gate - 0.145}] 42.58 [expr {$gate + 0.145}] 43.23
    via1 $gate 43.1
    rect m2 [expr {$gate - 0.15}] 43.1 [expr {$gate + 0.15}] 46
}
rect m2 -3.04 42.12 3.04 42.38
rect m2 -0.2 42.12 0.2 46

# vdd shields between the vin spine and the gate lines
foreach x {-0.9 0.9} {
    rect m2 [expr {$x - 0.15}] 42.6 [expr {$x + 0.15}] 46
    via1 $x 45
}

# dummies on the hold nodes, own wells on vdd, far enough out for the well spacing
set dummy {w 1.5 l 0.15 nf 1 guard 0}
device MDA pfet_01v8 -6.9 42 $dummy
device MDB pfet_01v8 6.9 42 $dummy
foreach side {-1 1} {
    set x [expr {$side * 6.9}]
    box [expr {$x - 1.1}]um 40.4um [expr {$x + 1.1}]um 43.7um
    sky130::nwell_draw
    set tie [expr {$x + $side * 0.7}]
    contact mcon $tie 43.7 0.17
    rect m1 [expr {$tie - 0.115}] 43.7 [expr {$tie + 0.115}] 44.8
    via1 [expr {$x - 0.22}] 42
    via1 [expr {$x + 0.22}] 42
    rect m2 [expr {$x - 0.38}] 41.87 [expr {$x + 0.38}] 42.13
    rect m1 [expr {$x - 0.145}] 40.75 [expr {$x + 0.145}] 41.045
    rect m1 [expr {$x - 0.145}] 42.955 [expr {$x + 0.145}] 43.56
    via1 $x 43.4
    rect m2 [expr {$x - 0.15}] 43.4 [expr {$x + 0.15}] 46

    # hold node down to the dummy and the pair
    set hold [expr {$side * 1.6}]
    rect m2 [expr {min($hold, $x) - 0.15}] 41.1 [expr {max($hold, $x) + 0.15}] 41.4
    rect m2 [expr {$x - 0.15}] 41.1 [expr {$x + 0.15}] 42
    rect m2 [expr {$hold - 0.15}] [expr {$side < 0 ? 37.8 : 39}] [expr {$hold + 0.15}] 41.9

    # the dummy's gate line comes down on m3 over its hold node's strap, 0.18 fF more from
    # gab to ha and from gbb to hb: the extracted gate lines put 0.20 fF from ga into ha
    # against 0.12 fF from gab, and 0.18 fF centres the latch-input differences of ones
    # and zeros on the link bench at the slow corners (design notes)
    contact via2 $x 44.0 0.28
    rect m3 [expr {$x - 0.15}] 41.1 [expr {$x + 0.15}] 44.0
    set end [expr {$x - $side * 2.0}]
    rect m3 [expr {min($x, $end) - 0.25}] 41.0 [expr {max($x, $end) + 0.25}] 41.5
}

# pair and cascodes as d a b b a d, the pair in two 4 um halves and the cascodes in two 2 um halves
set pair {w 4 l 0.5 nf 1 guard 0 topc 1 botc 0}
set cascode {w 2 l 0.15 nf 1 guard 0 topc 0 botc 1}
foreach {name x} {MPD1 -4 MPA1 -2.4 MPB1 -0.8 MPB2 0.8 MPA2 2.4 MPD2 4} {
    device $name nfet_01v8 $x 35 $pair
}
foreach {name x} {MCD1 -3.4 MCA1 -2.225 MCB1 -0.975 MCB2 0.975 MCA2 2.225 MCD2 3.4} {
    device $name nfet_01v8 $x 30.8 $cascode
}
box -5.2um 15.6um 5.2um 38.4um
sky130::subconn_guard_draw

foreach side {-1 1} {
    foreach x {0.405 2.795} { via1 [expr {$side * $x}] 35 }
    foreach {x y} {1.195 35.55 2.005 34.45} {
        set x [expr {$side * $x}]
        rect m1 [expr {$x - 0.115}] 31.9 [expr {$x + 0.115}] 32.9
        via1 $x $y
    }
    via1 [expr {$side * 2.445}] 31.4
    via1 [expr {$side * 0.755}] 30.5

    # dummies shorted to the substrate ring, which meets the vss column on the left
    set end [expr {$side < 0 ? -6.65 : 5.3}]
    set x [expr {$side * 4}]
    rect m1 [expr {$x - 0.51}] 32.845 [expr {$x + 0.51}] 37.235
    rect m1 [expr {min($x, $end)}] 34 [expr {max($x, $end)}] 34.3
    contact mcon [expr {$side * 5.2}] 34.15 0.17
    set x [expr {$side * 3.4}]
    rect m1 [expr {$x - 0.335}] 29.565 [expr {$x + 0.335}] 31.955
    rect m1 [expr {min($x, $end)}] 30.8 [expr {max($x, $end)}] 31.1
    contact mcon [expr {$side * 5.2}] 30.95 0.17
}
rect m2 -2.795 34.85 2.795 35.15

# xa and xb straps of equal length on either side of the common source
rect m2 -2.005 34.3 2.005 34.6
rect m2 -2.005 35.4 2.005 35.7
rect m2 -3.8 31.25 15.75 31.55
rect m2 -3.8 30.35 15.75 30.65

# ha on m2 to the a gates, hb on m1 to the b gates
foreach x {-2.4 2.4} {
    rect m1 [expr {$x - 0.23}] 37.005 [expr {$x + 0.23}] 37.88
    via1 $x 37.75
}
rect m2 -2.4 37.65 2.4 37.95
rect m1 -1.03 37.005 1.73 37.235
via1 1.6 39
rect m1 1.47 37.005 1.73 39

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
contact via2 0 35 0.28
contact via2 0 24 0.28
rect m3 -0.15 15.04 0.15 35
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
rect m1 18 -1.55 18.6 45.4
rect m1 -8.6 44.6 18.6 45.4
rect m1 -13 -10.2 19 -9.4
rect m1 -6.8 -10.2 -6.5 34.3

port_label VDD m1 -8.6 44.6 18.6 45.4
port_label VSS m1 -13 -10.2 19 -9.4
port_label VIN m2 -0.2 45.6 0.2 46
port_label GA m2 -1.99 45.6 -1.69 46
port_label GB m2 1.69 45.6 1.99 46
port_label GAB m2 -7.05 45.6 -6.75 46
port_label GBB m2 6.75 45.6 7.05 46
port_label VBN m2 -12 25.97 -11.6 26.27
port_label OUTP m2 13.9 31.25 14.415 31.55
port_label OUTN m2 15 30.35 15.585 30.65

select top cell
gds write build/layout/hg_sample.gds
quit -noprompt
