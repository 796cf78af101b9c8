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
