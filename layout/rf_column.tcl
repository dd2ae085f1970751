# rf_column: write driver, sixteen cells at one pitch, read sense and output latch
# Group widths come from sizing/groups.toml through build/layout/groups.tcl, read by the leaf scripts.

set rows 16
# between the cell stack and each peripheral block: above the 1.27 um nwell spacing
set gap 1.4
set track_width 0.28
set track_x [dict create wbl 0.5 vcell 1.9 wblb 3.3 vss 4.7 rbl 5.9]

foreach leaf {rf_wdrv rf_bitcell rf_rdsense rf_olatch} {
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

set driver_height [block_height rf_wdrv]
set pitch [block_height rf_bitcell]
set sense_height [block_height rf_rdsense]
set latch_height [block_height rf_olatch]

# port labels of the leaves, read before the column is edited
set leaf_points [dict create]
foreach {cell name} {rf_bitcell wwl rf_bitcell rwl rf_wdrv d rf_wdrv vdd rf_rdsense pre_b
                     rf_rdsense vdd rf_olatch en rf_olatch q rf_olatch vdd} {
    dict set leaf_points $cell.$name [label_point $cell $name]
}

load rf_column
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

# a port label on a small patch of the leaf's own layer, so that it lands in the top cell
proc port_label {name layer x y} {
    paint_box $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    label $name c $layer
    port make
}

# stack
set cells_y [expr {$driver_height + $gap}]
set sense_y [expr {$cells_y + $rows * $pitch + $gap}]
set latch_y [expr {$sense_y + $sense_height}]

place rf_wdrv xwdrv 0
for {set row 0} {$row < $rows} {incr row} {
    place rf_bitcell xcell$row [expr {$cells_y + $row * $pitch}]
}
place rf_rdsense xsense $sense_y
place rf_olatch xlatch $latch_y

# bitlines and ground across the gaps
foreach name {wbl wblb vss} {
    vertical_track $name $driver_height $cells_y
}
foreach name {rbl vss} {
    vertical_track $name [expr {$cells_y + $rows * $pitch}] $sense_y
}

# ports
proc leaf_port {name cell label y_offset layer} {
    global leaf_points
    lassign [dict get $leaf_points $cell.$label] x y
    port_label $name $layer $x [expr {$y + $y_offset}]
}

leaf_port d rf_wdrv d 0 metal2
leaf_port pre_b rf_rdsense pre_b $sense_y metal1
leaf_port lat_en rf_olatch en $latch_y metal1
leaf_port rd rf_olatch q $latch_y metal2
for {set row 0} {$row < $rows} {incr row} {
    leaf_port wwl$row rf_bitcell wwl [expr {$cells_y + $row * $pitch}] metal1
}
for {set row 0} {$row < $rows} {incr row} {
    leaf_port rwl$row rf_bitcell rwl [expr {$cells_y + $row * $pitch}] metal1
}
port_label vcell metal2 [dict get $track_x vcell] [expr {$cells_y + $pitch / 2}]
leaf_port vwd rf_wdrv vdd 0 metal1
leaf_port vrs rf_rdsense vdd $sense_y metal1
leaf_port vlat rf_olatch vdd $latch_y metal1
port_label vss metal2 [dict get $track_x vss] [expr {$cells_y + $pitch / 2}]

select top cell
