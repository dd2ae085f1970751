# Read sense of one column: precharge pair, keeper and skewed sense inverter

namespace eval rdsense {
    variable width 6.4
    variable height 4.2
    variable track_sout 1.9
    variable track_vss 4.7
    variable track_rbl 5.9

    # precharge group, set by groups.tcl
    variable precharge_w $::precharge_w
    variable precharge_l $::precharge_l
}

proc rdsense::rect {layer x0 y0 x1 y1} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.3fum $value}]
    paint $layer
}

# Metal1 gets the extra 0.03 um of via.5a along stretch, metal2 along the track.
proc rdsense::via1 {x y {stretch x}} {
    set m1_x [expr {$stretch eq "x" ? 0.16 : 0.13}]
    set m1_y [expr {$stretch eq "x" ? 0.13 : 0.16}]
    rect metal1 [expr {$x - $m1_x}] [expr {$y - $m1_y}] [expr {$x + $m1_x}] [expr {$y + $m1_y}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc rdsense::mcon {x0 y0 x1 y1} {
    rect locali $x0 $y0 $x1 $y1
    rect mcon $x0 $y0 $x1 $y1
}

# Tap along x: licon row, li and tap diffusion stretched at the ends, as the kit's subconn_draw does
proc rdsense::tap {contact diffusion x0 y0 x1 y1} {
    rect $contact $x0 $y0 $x1 $y1
    rect locali [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
    rect $diffusion [expr {$x0 - 0.12}] $y0 [expr {$x1 + 0.12}] $y1
    rect mcon $x0 $y0 $x1 $y1
}

# gencell drops a device by its bounding box, and a one-sided gate contact moves the
# gate off the cell origin, so we find the gate after placing and shift it onto (x, y).
proc rdsense::device {name model x y args} {
    set params [sky130::${model}_defaults]
    dict set params guard 0
    foreach {key value} $args {
        dict set params $key $value
    }
    box values -20um -20um -20um -20um
    magic::gencell sky130::$model $name {*}$params
    select cell $name
    rotate 90

    select area [expr {[string match *pfet* $model] ? "pfet" : "nfet"}]
    lassign [select bbox] gate_x0 gate_y0 gate_x1 gate_y1
    select cell $name
    lassign [box values] cell_x0 cell_y0
    move to [format %.3fum [expr {$cell_x0 + $x - ($gate_x0 + $gate_x1) / 2.0}]] \
        [format %.3fum [expr {$cell_y0 + $y - ($gate_y0 + $gate_y1) / 2.0}]]
    select clear
}

proc rdsense::label_port {name layer x0 y0 x1 y1 use} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.3fum $value}]
    label $name c $layer
    port make
    port use $use
    port class inout
}

proc rdsense::draw {} {
    variable width
    variable height
    variable track_sout
    variable track_vss
    variable track_rbl
    variable precharge_w
    variable precharge_l
    set pw $precharge_w
    set pl $precharge_l

    load rf_rdsense
    set saved_units [units]
    units microns
    box values 0 0 0 0

    # All devices lie on their side: gate along x, drain and source strips above and below it.
    # Strip centre from gate centre is l/2 + 0.145, gate contact centre from the diffusion end
    # is 0.32 (pfet) or 0.275 (nfet).

    # precharge pair, contacts on the left
    set row1 0.915
    set strip1 [expr {$pl / 2.0 + 0.145}]
    set left1 0.6
    # 0.825 keeps 0.21 poly spacing from M1's bare gate end to M2's contact pad
    set left2 [expr {$left1 + $pw + 0.825}]
    foreach name {M1 M2} left [list $left1 $left2] {
        device $name sky130_fd_pr__pfet_01v8 [expr {$left + $pw / 2.0}] $row1 \
            w $pw l $pl topc 0 botc 1 viagate 0
    }

    # pre_b rail and gate stubs
    rect metal1 0 0.1 $width 0.4
    foreach left [list $left1 $left2] {
        set x [expr {$left - 0.32}]
        rect locali [expr {$x - 0.085}] 0.165 [expr {$x + 0.085}] $row1
        mcon [expr {$x - 0.085}] 0.165 [expr {$x + 0.085}] 0.335
    }

    # rbl bus on the lower strips
    set bus_y [expr {$row1 - $strip1}]
    rect metal1 $left1 [expr {$bus_y - 0.115}] [expr {$track_rbl + 0.16}] [expr {$bus_y + 0.115}]
    via1 $track_rbl $bus_y x

    # vdd rail over both rows of source strips, ntap at the left
    # row2 keeps the two pfet rows 0.27 apart (difftap.3)
    set row2 [expr {$row1 + 0.8}]
    # rail top 0.08 under row2, 0.14 from the gate via of M4 (met1.2)
    rect metal1 0 [expr {$row1 + $strip1 - 0.115}] $width [expr {$row2 - 0.08}]
    rect metal1 0.3 [expr {$row1 + $strip1 - 0.115}] 1.4 [expr {$row2 + 0.145}]
    tap nsc nsd 0.4 [expr {$row2 - 0.085}] 1.3 [expr {$row2 + 0.085}]

    # keeper and sense pfet, source strips on row2
    device M3 sky130_fd_pr__pfet_01v8 2.43 [expr {$row2 + 0.645}] \
        w 0.42 l 1.0 topc 0 botc 1
    device M4 sky130_fd_pr__pfet_01v8 4.83 [expr {$row2 + 0.245}] \
        w 1.5 l 0.2 topc 1 botc 0
    # 0.18 over the pdiff of M1, M2 and M4 (nwell enclosure)
    rect nwell 0 [expr {$row1 - $pl / 2.0 - 0.29 - 0.18}] $width [expr {$row2 + 0.245 + 0.39 + 0.18}]

    # sout: M4 drain to the keeper gate and up the track
    set sout_y [expr {$row2 + 0.49}]
    rect metal1 1.77 [expr {$sout_y - 0.115}] 4.2 [expr {$sout_y + 0.115}]
    via1 $track_sout $sout_y y
    rect metal2 [expr {$track_sout - 0.14}] [expr {$sout_y - 0.16}] [expr {$track_sout + 0.14}] $height

    # keeper drain back to rbl
    set keeper_y [expr {$row2 + 1.29}]
    rect metal1 2.22 [expr {$keeper_y - 0.115}] [expr {$track_rbl + 0.16}] [expr {$keeper_y + 0.115}]
    via1 $track_rbl $keeper_y x
    via1 $track_rbl [expr {$row2 + 0.245}] y

    # sense nfet, source on top
    # row3 leaves 0.14 of metal1 between its drain strip and the keeper's rbl line
    set row3 3.6
    device M5 sky130_fd_pr__nfet_01v8 5.415 $row3 \
        w 0.42 l 0.15 topc 1 botc 0
    via1 $track_rbl $row3 y

    # sout drains of M4 and M5 joined on li, under the keeper's rbl line
    rect locali 5.25 [expr {$sout_y - 0.005}] 5.42 [expr {$row3 - 0.2}]

    # vss strip, ptap and via to the track
    set vss_y [expr {$row3 + 0.22}]
    rect metal1 4.24 [expr {$vss_y - 0.115}] 5.3 [expr {$vss_y + 0.115}]
    tap psc psd 4.3 [expr {$vss_y - 0.085}] 4.75 [expr {$vss_y + 0.085}]
    via1 $track_vss $vss_y x

    # met2 tracks
    rect metal2 [expr {$track_rbl - 0.14}] 0 [expr {$track_rbl + 0.14}] [expr {$row3 + 0.16}]
    rect metal2 [expr {$track_vss - 0.14}] 0 [expr {$track_vss + 0.14}] $height

    # ports
    label_port rbl metal2 [expr {$track_rbl - 0.14}] 0 [expr {$track_rbl + 0.14}] 0.3 signal
    label_port pre_b metal1 0 0.1 $width 0.4 signal
    label_port sout metal2 [expr {$track_sout - 0.14}] [expr {$height - 0.3}] [expr {$track_sout + 0.14}] $height signal
    label_port vdd metal1 0 [expr {$row1 + $strip1 - 0.115}] $width [expr {$row2 - 0.08}] power
    label_port vss metal2 [expr {$track_vss - 0.14}] 0 [expr {$track_vss + 0.14}] 0.3 ground

    box values 0 0 0 0
    units {*}$saved_units
}

rdsense::draw
