source layout/common.tcl

foreach cell {hg_segclk hg_sample hg_latch} { gds read build/layout/$cell.gds }

load hg_segment -silent
units internal
snap internal

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# one segment: hg_segclk sits over the sampler's gate lines with a channel between them
# for vin, and the latch takes outp and outn from the loads' side; the space on the
# left, inside the vss column, takes hg_node in hg_core
set clk 56
set latch(x) 30.4
set latch(y) 34
place hg_sample 0 0
place hg_segclk 0 $clk
place hg_latch $latch(x) $latch(y)

# vin up the spine between vdd shields on m2 and under a vdd plate on m3, which hg_core
# extends to the left over the run to the clamp
rect m2 -0.2 46 0.2 47.9
rect m2 -1.05 46 -0.75 47.3
rect m2 0.75 46 1.05 48.5
rect m3 -2 46.9 7.6 48.6
contact via2 -0.9 47.15 0.28
contact via2 0.9 48.35 0.28

# gate lines hop over the plate on m4, all four alike
foreach x {-6.9 -1.84 1.84 6.9} {
    contact via2 $x 45.8 0.28
    rect m3 [expr {$x - 0.21}] 45.8 [expr {$x + 0.21}] 46.35
    contact via3 $x 46.35 0.32
    rect m4 [expr {$x - 0.165}] 46.35 [expr {$x + 0.165}] 49.25
    contact via3 $x 49.25 0.32
    rect m3 [expr {$x - 0.15}] 49.25 [expr {$x + 0.15}] 49.8
}

# outp and outn leave the loads on m2, rise on m3 beside the latch and run side by side
# on m4 to the axis of the strongarm, where they drop onto its input tracks; on m4 they
# pass over the latch's links and tracks alike, and never over its inner nodes alone
set inp [expr {$latch(x) - 0.5}]
set inn [expr {$latch(x) + 0.5}]
foreach {x y1 y2 xl yl} [list 16.4 31.4 [expr {$latch(y) + 1.0}] $inp [expr {$latch(y) + 1.5}] \
                             17.2 30.5 [expr {$latch(y) + 2.6}] $inn [expr {$latch(y) + 2.1}]] {
    rect m2 15.6 [expr {$y1 - 0.15}] [expr {$x + 0.14}] [expr {$y1 + 0.15}]
    contact via2 $x $y1 0.28
    rect m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    contact via3 $x $y2 0.32
    rect m4 [expr {$x - 0.15}] [expr {$y2 - 0.15}] [expr {$xl + 0.15}] [expr {$y2 + 0.15}]
    contact via3 $xl $y2 0.32
    rect m3 [expr {$xl - 0.23}] [expr {min($y2, $yl) - 0.23}] [expr {$xl + 0.23}] [expr {max($y2, $yl) + 0.23}]
    contact via2 $xl $yl 0.28
}

# lck over the latch on m3
set lck [expr {$latch(x) + 1.2}]
rect m3 11.85 47.85 [expr {$lck + 0.15}] 48.15
rect m3 11.85 47.85 12.15 49.8
contact via2 $lck [expr {$latch(y) + 4.5}] 0.28
rect m3 [expr {$lck - 0.15}] [expr {$latch(y) + 4.5}] [expr {$lck + 0.15}] 48.15

# len on m2 under the lck line, m3 down to each cell
set len [expr {$latch(x) + 14.4}]
set lenclk [expr {$clk + 0.9}]
rect m2 8.26 47.05 [expr {$len + 0.14}] 47.35
contact via2 8.4 47.2 0.28
contact via2 8.4 $lenclk 0.28
rect m3 8.25 47.2 8.55 $lenclk
contact via2 $len 47.2 0.28
contact via2 $len [expr {$latch(y) + 3.3}] 0.28
rect m3 [expr {$len - 0.15}] [expr {$latch(y) + 3.3}] [expr {$len + 0.15}] 47.2

# vss: a column on the left for the sampler and hg_segclk, which hg_node meets in
# hg_core, and one on the right for the latch
rect m1 -21 -10.2 -20.4 50.8
rect m1 -21 -10.2 -13 -9.4
via1 -7.75 50.65
via1 -20.6 50.65
rect m2 -20.76 50.52 -7.59 50.78
rect m1 19 -10.2 19.7 -9.4
rect m1 19.2 -10.2 19.7 24.7
rect m1 19.2 24.2 20.1 24.7

# vdd: segclk's rail meets the loads' column on the right
rect m1 14 66.8 18.6 67.4
rect m1 18 45.4 18.6 67.4
rect m1 18.6 45 20.1 45.4

segment_ports $clk $latch(x) $latch(y)

select top cell
gds write build/layout/hg_segment.gds
quit -noprompt
