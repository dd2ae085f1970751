# rf_repcell: the cell's read stack alone, lower gate on vdd, at the pitch of rf_bitcell

# Column pitch and met2 tracks (centres), as in rf_bitcell
set cell_width 6.4
set track_width 0.28
set track_vdd 1.9
set track_vss 4.7
set track_rbl 5.9

# Matched read stack, from the sizing table
set stack_w $read_stack_w
set stack_l $read_stack_l

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Square contact or via centred on (x, y). Magic's via1 area holds the 0.055 metal
# enclosure of the 0.15 cut, so it is drawn 0.26.
proc cut {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One kit device with its gate centred on (x, y), bare of gate contacts and metal
proc device {type name x y args} {
    set params [sky130::${type}_defaults]
    foreach key {guard topc botc viasrc viadrn viagate full_metal} {
        dict set params $key 0
    }
    foreach {key value} $args {
        dict set params $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$params
    select cell $name
    # select bbox answers in internal units of 0.005 um
    lassign [lmap value [select bbox] {expr {$value / 200.0}}] llx lly urx ury
    box values [um $llx] [um $lly] [um $llx] [um $lly]
    move to [um [expr {$x - ($urx - $llx) / 2.0}]] [um [expr {$y - ($ury - $lly) / 2.0}]]
    select clear
}

proc port_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

proc rf_repcell {} {
    global cell_width track_width track_vdd track_vss track_rbl
    global stack_w stack_l

    load rf_repcell
    box values 0 0 0 0

    # Rows of rf_bitcell, so that both cells have the same height for every stack width
    set yn [expr {max(0.515 + 0.7, 0.235 + $stack_w)}]
    set yp [expr {$yn + 0.65}]
    set height [expr {$yp + 0.98}]

    # Read stack, placed exactly as in rf_bitcell
    set pitch [expr {$stack_l + 0.29}]
    set m1_x [expr {$track_rbl - $pitch / 2.0}]
    set m2_x [expr {$m1_x - $pitch}]
    set stack_vss_x [expr {$m2_x - $pitch / 2.0}]
    set stack_y [expr {$yn - $stack_w / 2.0}]

    device sky130_fd_pr__nfet_01v8 M2 $m2_x $stack_y w $stack_w l $stack_l
    device sky130_fd_pr__nfet_01v8 M1 $m1_x $stack_y w $stack_w l $stack_l

    # Substrate tap
    rect psubdiff 4.175 [expr {$yn - 0.335}] 4.425 [expr {$yn + 0.085}]
    cut psubdiffcont 4.3 [expr {$yn - 0.125}] 0.17
    rect locali 4.215 [expr {$yn - 0.29}] 4.385 [expr {$yn + 0.04}]
    cut viali 4.3 [expr {$yn - 0.125}] 0.17

    # Lower gate to the vdd track
    rect poly [expr {$m2_x - 0.135}] [expr {$yn + 0.11}] [expr {$m2_x + 0.135}] [expr {$yn + 0.44}]
    cut polycont $m2_x [expr {$yn + 0.275}] 0.17
    rect locali [expr {$m2_x - 0.165}] [expr {$yn + 0.19}] [expr {$m2_x + 0.165}] [expr {$yn + 0.36}]
    cut viali $m2_x [expr {$yn + 0.275}] 0.17
    rect metal1 [expr {$track_vdd - 0.16}] [expr {$yn + 0.16}] [expr {$m2_x + 0.145}] [expr {$yn + 0.39}]
    rect metal1 [expr {$track_vdd - 0.16}] [expr {$yn + 0.145}] [expr {$track_vdd + 0.16}] [expr {$yn + 0.405}]
    cut via $track_vdd [expr {$yn + 0.275}] 0.26

    # Read word line, on the track of rf_bitcell's
    rect poly [expr {$m1_x - $stack_l / 2.0}] [expr {$yn + 0.1}] [expr {$m1_x + $stack_l / 2.0}] [expr {$yp + 0.65}]
    rect poly [expr {$m1_x - 0.165}] [expr {$yp + 0.605}] [expr {$m1_x + 0.165}] [expr {$yp + 0.875}]
    cut polycont $m1_x [expr {$yp + 0.74}] 0.17
    rect locali [expr {$m1_x - 0.165}] [expr {$yp + 0.655}] [expr {$m1_x + 0.165}] [expr {$yp + 0.825}]
    cut viali $m1_x [expr {$yp + 0.74}] 0.17
    rect metal1 0 [expr {$yp + 0.625}] $cell_width [expr {$yp + 0.855}]

    # The write word line's track is drawn and tied to vss, so that rbl crosses the
    # same metal1 as in rf_bitcell and carries the same wire capacitance.
    rect metal1 0 0.125 $cell_width 0.355
    rect metal1 [expr {$track_vss - 0.16}] 0.11 [expr {$track_vss + 0.16}] 0.37
    cut via $track_vss 0.24 0.26

    # vss: ptap and M2 to the track
    cut viali $stack_vss_x [expr {$yn - 0.125}] 0.17
    rect metal1 4.155 [expr {$yn - 0.24}] [expr {$stack_vss_x + 0.145}] [expr {$yn - 0.01}]
    rect metal1 [expr {$track_vss - 0.16}] [expr {$yn - 0.255}] [expr {$track_vss + 0.16}] [expr {$yn + 0.005}]
    cut via $track_vss [expr {$yn - 0.125}] 0.26

    # Read bit line
    cut viali $track_rbl [expr {$yn - 0.165}] 0.17
    cut via $track_rbl [expr {$yn - 0.165}] 0.26
    rect metal1 [expr {$track_rbl - 0.13}] [expr {$yn - 0.325}] [expr {$track_rbl + 0.13}] [expr {$yn - 0.005}]

    # met2 tracks, full height so that stacked cells join
    foreach x [list $track_vdd $track_vss $track_rbl] {
        rect metal2 [expr {$x - $track_width / 2.0}] 0 [expr {$x + $track_width / 2.0}] $height
    }

    # Ports, in the order of the schematic, clear of the vias
    port_label rwl metal1 0.2 [expr {$yp + 0.74}]
    port_label rbl metal2 $track_rbl $yp
    port_label vdd metal2 $track_vdd $yp
    port_label vss metal2 $track_vss $yp

    select clear
    box values 0 0 0 0
}

rf_repcell
