# rf_replica: sixteen replica read stacks at the cell pitch under the column's read sense
# The read stack width comes from build/layout/groups.tcl, read by the leaf scripts.

set rows 16
# the column's gap under its sense, so that rbl is as long as the column's
set gap 1.4
set track_width 0.28
set track_x [dict create vdd 1.9 vss 4.7 rbl 5.9]

foreach leaf {rf_repcell rf_rdsense} {
    source layout/$leaf.tcl
}

# block size and label points, in um
# after a load the box still belongs to the last cell, so it is reset first
proc block_height {cell} {
    load $cell
    box values 0 0 0 0
    select top cell
    set box [box values]
    return [expr {([lindex $box 3] - [lindex $box 1]) * [cif scale out]}]
}

proc label_point {cell name} {
    load $cell
    box values 0 0 0 0
    findlabel $name
    set box [box values]
    set scale [cif scale out]
    return [list [expr {([lindex $box 0] + [lindex $box 2]) / 2.0 * $scale}] \
                 [expr {([lindex $box 1] + [lindex $box 3]) / 2.0 * $scale}]]
}

set pitch [block_height rf_repcell]

set leaf_points [dict create]
foreach {cell name} {rf_repcell rwl rf_rdsense pre_b rf_rdsense sout rf_rdsense vdd} {
    dict set leaf_points $cell.$name [label_point $cell $name]
}

load rf_replica
box values 0 0 0 0

proc place {cell instance y} {
    box 0um ${y}um 0um ${y}um
    getcell $cell
    identify $instance
}

proc paint_box {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc vertical_track {name y0 y1} {
    global track_x track_width
    set x [dict get $track_x $name]
    paint_box metal2 [expr {$x - $track_width / 2}] $y0 [expr {$x + $track_width / 2}] $y1
}

# 0.32 x 0.26 of metal1 for the 0.085 end enclosure (via.5a), 0.26 x 0.32 of metal2
proc via1 {x y} {
    paint_box metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    paint_box metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc port_label {name layer x y} {
    paint_box $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    label $name c $layer
    port make
}

# stack
set sense_y [expr {$rows * $pitch + $gap}]
for {set row 0} {$row < $rows} {incr row} {
    place rf_repcell xstack$row [expr {$row * $pitch}]
}
place rf_rdsense xsense $sense_y

# word lines of stacks 1 to 15 down to the vss track
set rwl_y [lindex [dict get $leaf_points rf_repcell.rwl] 1]
for {set row 1} {$row < $rows} {incr row} {
    via1 [dict get $track_x vss] [expr {$row * $pitch + $rwl_y}]
}

# rbl and vss across the gap, and vdd on up to the sense's rail
foreach name {rbl vss} {
    vertical_track $name [expr {$rows * $pitch}] $sense_y
}
set rail_y [expr {$sense_y + [lindex [dict get $leaf_points rf_rdsense.vdd] 1]}]
vertical_track vdd [expr {$rows * $pitch}] [expr {$rail_y + 0.16}]
via1 [dict get $track_x vdd] $rail_y

# ports
proc leaf_port {name cell label y_offset layer} {
    global leaf_points
    lassign [dict get $leaf_points $cell.$label] x y
    port_label $name $layer $x [expr {$y + $y_offset}]
}

leaf_port rwl rf_repcell rwl 0 metal1
leaf_port pre_b rf_rdsense pre_b $sense_y metal1
port_label rbl metal2 [dict get $track_x rbl] [expr {$rows * $pitch + $gap / 2}]
leaf_port rdone rf_rdsense sout $sense_y metal2
port_label vdd metal2 [dict get $track_x vdd] [expr {$rows * $pitch + $gap / 2}]
port_label vss metal2 [dict get $track_x vss] [expr {$rows * $pitch + $gap / 2}]

select top cell
