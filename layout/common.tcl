proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# kit generator cell with its origin at (x, y); orient h mirrors it about x
proc device {name type x y params {orient 0}} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$params]
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# m1 runs along the cut in y and m2 in x, to fit 0.23 um source and drain stripes
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc contact {type x y size} {
    box [expr {$x - $size / 2.0}]um [expr {$y - $size / 2.0}]um \
        [expr {$x + $size / 2.0}]um [expr {$y + $size / 2.0}]um
    sky130::${type}_draw
}

proc port_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name center $layer
    port make
}

# device rows on m2 tracks and m1 rails; n diffusions end at y = 0, p diffusions start at ptop

# m1 from y1 to the track or rail of net, with a via1 on a track
proc jumper {row net x y1} {
    global track rail span
    if {[info exists track($row,$net)]} {
        set y2 $track($row,$net)
        via1 $x $y2
        lappend span($row,$net) $x
    } else {
        lassign $rail($net) low high
        set y2 [expr {$y1 < $low ? $high : $low}]
    }
    rect m1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

proc nmos {name w l x left gate right} {
    set stripe [expr {$l / 2.0 + 0.145}]
    device $name nfet_01v8 $x [expr {0.155 - $w / 2.0}] "w $w l $l nf 1 guard 0 topc 1 botc 0"
    jumper n $left [expr {$x - $stripe}] [expr {-$w / 2.0}]
    jumper n $right [expr {$x + $stripe}] [expr {-$w / 2.0}]
    jumper gate $gate $x 0.16
}

proc pmos {name type w x left gate right} {
    global ptop
    device $name $type $x [expr {$ptop + $w / 2.0 - 0.18}] "w $w l 0.15 nf 1 guard 0 topc 0 botc 1"
    jumper p $left [expr {$x - 0.22}] [expr {$ptop + $w / 2.0}]
    jumper p $right [expr {$x + 0.22}] [expr {$ptop + $w / 2.0}]
    jumper gate $gate $x [expr {$ptop - 0.205}]
}

# m3 links at x = link(net) join the tracks of net in the n, gate and p channels
proc draw_links {} {
    global link track span
    foreach net [array names link] {
        set x $link($net)
        set ys {}
        foreach row {n gate p} {
            if {[info exists track($row,$net)]} {
                contact via2 $x $track($row,$net) 0.28
                lappend span($row,$net) $x
                lappend ys $track($row,$net)
            }
        }
        rect m3 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
    }
}

proc draw_tracks {} {
    global track span
    foreach key [array names span] {
        set y $track($key)
        rect m2 [tcl::mathfunc::min {*}$span($key)] [expr {$y - 0.15}] [tcl::mathfunc::max {*}$span($key)] [expr {$y + 0.15}]
    }
}

# a port on a child's metal gets a copy of that metal in the top cell
proc top_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    port_label $name $layer $x1 $y1 $x2 $y2
}

# the segment's ports, for hg_segment and for hg_core, which places it at the origin
proc segment_ports {clk latch_x latch_y} {
    top_port VDD m1 18 50 18.6 51
    top_port VSS m1 -21 0 -20.4 1
    top_port VIN m2 -0.2 46.2 0.2 46.6
    top_port LEN m2 20 47.05 21 47.35
    top_port PHA m2 -0.4 [expr {$clk + 1.95}] 0.4 [expr {$clk + 2.25}]
    top_port PHB m2 6.9 [expr {$clk + 1.35}] 7.2 [expr {$clk + 1.65}]
    top_port PHL m2 8.4 [expr {$clk + 1.95}] 8.7 [expr {$clk + 2.25}]
    top_port VBN m2 -12 25.97 -11.6 26.27
    top_port D m2 [expr {$latch_x + 16.9}] [expr {$latch_y + 9.75}] [expr {$latch_x + 17.18}] [expr {$latch_y + 10.05}]
}
