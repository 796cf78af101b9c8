source layout/common.tcl

foreach cell {hg_node hg_segment} { gds read build/layout/$cell.gds }

load hg_core -silent
units internal
snap internal

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# segment 0 with the input node: hg_node sits in the space that hg_segment leaves inside
# its vss column, mirrored so that vin reaches its clamp without crossing vref or hold_b
set clk 56
set node(x) -14.5
set node(y) 40.55
set latch(x) 30.4
set latch(y) 34
place hg_segment 0 0
place hg_node $node(x) $node(y) h

# vin along the channel from the spine to the clamp, between vdd shields on m2 and under
# the segment's vdd plate, which is extended over it on m3
rect m2 [expr {$node(x) - 1.94}] 47.6 0.2 47.9
rect m2 -12.2 47 -0.75 47.3
rect m2 -12.2 48.2 1.05 48.5
rect m3 -12.2 46.9 -2 48.6
foreach x {-11.6 -6} {
    contact via2 $x 47.15 0.28
    contact via2 $x 48.35 0.28
}

# vss: hg_node meets the segment's left column
rect m1 -21 32.75 [expr {$node(x) - 4.9}] 33.25

# vdd: a column on the left for hg_node, on m2 across the vss column, from segclk's rail
rect m2 -22.2 54.45 -21.6 67.4
foreach {x y1 y2} [list -8 66.8 67.4 [expr {$node(x) - 4.9}] 54.45 55.05] {
    rect m1 -20 $y1 $x $y2
    set y [expr {($y1 + $y2) / 2.0}]
    via1 -19.85 $y
    rect m2 -22.2 [expr {$y - 0.13}] -19.69 [expr {$y + 0.13}]
}

# ports on the cells' own metal get a copy of it in the top cell
segment_ports $clk $latch(x) $latch(y)
top_port VREF m3 [expr {$node(x) - 2.65}] 36 [expr {$node(x) - 2.35}] 37
top_port VG m2 $node(x) [expr {$node(y) + 0.75}] [expr {$node(x) + 0.3}] [expr {$node(y) + 1.05}]
top_port HOLD m2 [expr {$node(x) - 4.4}] [expr {$node(y) + 1.35}] [expr {$node(x) - 4.1}] [expr {$node(y) + 1.65}]

select top cell
gds write build/layout/hg_core.gds
quit -noprompt
