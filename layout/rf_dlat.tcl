# Input latch, a slice that abuts left and right in the macro's row of 26

namespace eval dlat {
    variable width 4.4
    variable height 4.25
    variable track_w 0.28
}

proc dlat::rect {layer x0 y0 x1 y1} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.3fum $value}]
    paint $layer
}

# The extra 0.03 um of via.5a goes along stretch on metal1 and along y on metal2
proc dlat::via1 {x y {stretch y}} {
    set m1_x [expr {$stretch eq "x" ? 0.16 : 0.13}]
    set m1_y [expr {$stretch eq "x" ? 0.13 : 0.16}]
    rect metal1 [expr {$x - $m1_x}] [expr {$y - $m1_y}] [expr {$x + $m1_x}] [expr {$y + $m1_y}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Poly pad with its contact centred on (x, y), and li 0.08 past the contact at
# both ends along x or y (li.5)
proc dlat::gate_contact {x y pad_x0 pad_x1 stretch} {
    rect poly $pad_x0 [expr {$y - 0.165}] $pad_x1 [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    set li_x [expr {$stretch eq "x" ? 0.165 : 0.085}]
    set li_y [expr {$stretch eq "x" ? 0.085 : 0.165}]
    rect locali [expr {$x - $li_x}] [expr {$y - $li_y}] [expr {$x + $li_x}] [expr {$y + $li_y}]
}

proc dlat::mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Tap row along x, as the kit's subconn_draw lays it out
proc dlat::tap {contact diffusion x0 y0 x1 y1} {
    rect $contact $x0 $y0 $x1 $y1
    rect mcon $x0 $y0 $x1 $y1
    rect locali [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
    rect $diffusion [expr {$x0 - 0.12}] [expr {$y0 - 0.05}] [expr {$x1 + 0.12}] [expr {$y1 + 0.05}]
}

# With no gate contacts the generated cell is centred on its gate, so its origin
# goes straight onto (x, y).
proc dlat::device {model name x y args} {
    set params [sky130::${model}_defaults]
    foreach {key value} [list guard 0 topc 0 botc 0 {*}$args] {
        dict set params $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$params
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

proc dlat::label_port {name layer x0 y0 x1 y1 use} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.3fum $value}]
    label $name c $layer
    port make
    port use $use
    port class inout
}

proc dlat::draw {} {
    variable width
    variable height
    variable track_w

    load rf_dlat
    set saved_units [units]
    units microns
    box values 0 0 0 0

    # Gate columns. Neighbours in a strip share one diffusion contact, which sits
    # 0.22 (L 0.15) or 0.245 (L 0.2) from each gate. The diffusion stays 0.32 from
    # either side, which leaves the 0.38 implant spacing across a join.
    set c1 0.68
    set c2 1.12
    set c3_n 1.56
    set c3_p 1.585
    set c4 2.635
    set c5 3.685

    # rows
    set n_bottom 0.67
    set n_top 1.09
    set p_bottom 2.68
    set n_mid [expr {($n_bottom + $n_top) / 2.0}]
    set p_mid [expr {$p_bottom + 0.21}]
    set row_n [expr {$n_top + 0.275}]
    set row_p [expr {$p_bottom - 0.325}]

    # horizontal tracks, shared with the neighbours
    set vss_track {0.10 0.43}
    set rclk_b_track {1.34 1.64}
    set rclk_track {1.78 2.08}
    set vdd_track {3.76 4.09}
    set rclk_b_y [expr {[tcl::mathop::+ {*}$rclk_b_track] / 2.0}]
    set rclk_y [expr {[tcl::mathop::+ {*}$rclk_track] / 2.0}]

    # nfets: d | M1 | x | M7 | fn | M8 | vss   xb | M4 | vss   vss | M10 | q
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    device $nfet M1 $c1 $n_mid w 0.42 l 0.15
    device $nfet M7 $c2 $n_mid w 0.42 l 0.15
    device $nfet M8 $c3_n $n_mid w 0.42 l 0.15
    device $nfet M4 $c4 $n_mid w 0.42 l 0.15
    device $nfet M10 $c5 $n_mid w 0.42 l 0.15

    # pfets: d | M2 | x | M6 | fp | M5 | vdd   xb | M3 | vdd   vdd | M9 | q
    device $pfet M2 $c1 $p_mid w 0.42 l 0.15
    device $pfet M6 $c2 $p_mid w 0.42 l 0.15
    device $pfet M5 $c3_p $p_mid w 0.42 l 0.2
    device $pfet M3 $c4 $p_mid w 0.42 l 0.2
    device $pfet M9 $c5 [expr {$p_bottom + 0.42}] w 0.84 l 0.2

    # vss rail and ptap
    rect metal1 0 [lindex $vss_track 0] $width [lindex $vss_track 1]
    tap psc psd 0.52 0.18 3.88 0.35
    foreach x [list [expr {$c3_n + 0.22}] [expr {$c4 + 0.22}] [expr {$c5 - 0.22}]] {
        rect metal1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] [expr {$n_bottom + 0.1}]
    }

    # vdd rail, ntap and well
    rect metal1 0 [lindex $vdd_track 0] $width [lindex $vdd_track 1]
    tap nsc nsd 0.52 3.84 3.88 4.01
    rect nwell 0 2.2 $width $height
    foreach x [list [expr {$c3_p + 0.245}] [expr {$c4 + 0.245}]] {
        rect metal1 [expr {$x - 0.115}] [expr {$p_bottom + 0.32}] [expr {$x + 0.115}] 3.9
    }
    set x [expr {$c5 - 0.245}]
    rect metal1 [expr {$x - 0.115}] [expr {$p_bottom + 0.74}] [expr {$x + 0.115}] 3.9

    # clock tracks
    rect metal1 0 [lindex $rclk_b_track 0] $width [lindex $rclk_b_track 1]
    rect metal1 0 [lindex $rclk_track 0] $width [lindex $rclk_track 1]

    # Clock gates cross over between the tiers. The rclk_b poly runs from M1 up
    # column c1, steps across to column c2 and on into M6. M7 and M2 reach the
    # rclk track each through its own pad.
    set step_bottom 1.81
    set step_top 1.96
    set column1 [expr {$c1 - 0.075}]
    set column2 [expr {$c2 - 0.075}]
    rect poly $column1 $n_top [expr {$column1 + 0.15}] $step_top
    rect poly $column1 $step_bottom [expr {$column2 + 0.15}] $step_top
    rect poly $column2 $step_bottom [expr {$column2 + 0.15}] $p_bottom
    set pad_x [expr {$c1 - 0.06}]
    gate_contact $pad_x $rclk_b_y [expr {$c1 - 0.195}] [expr {$c1 + 0.075}] y
    mcon $pad_x $rclk_b_y

    rect poly $column2 $n_top [expr {$column2 + 0.15}] $row_n
    gate_contact $c2 $row_n [expr {$c2 - 0.135}] [expr {$c2 + 0.135}] x
    rect locali [expr {$c2 - 0.085}] $row_n [expr {$c2 + 0.085}] [expr {$rclk_y + 0.085}]
    mcon $c2 $rclk_y

    rect poly $column1 $row_p [expr {$column1 + 0.15}] $p_bottom
    gate_contact $pad_x $row_p [expr {$c1 - 0.195}] [expr {$c1 + 0.075}] x
    rect locali [expr {$pad_x - 0.085}] [expr {$rclk_y - 0.085}] [expr {$pad_x + 0.085}] $row_p
    mcon $pad_x $rclk_y

    # Shared gates, xb on c3 and c5 and x on c4. Above the nfet pads they take
    # the pfets' L 0.2, else the pfet end caps leave poly notches.
    foreach x [list $c3_n $c4 $c5] x_p [list $c3_p $c4 $c5] {
        rect poly [expr {$x - 0.075}] $n_top [expr {$x + 0.075}] $p_bottom
        rect poly [expr {$x_p - 0.1}] [expr {$row_n - 0.165}] [expr {$x_p + 0.1}] $p_bottom
    }

    # xb: M4/M3 drains, li to the c3 and c5 pads
    gate_contact [expr {$c3_n + 0.06}] $row_n [expr {$c3_n - 0.075}] [expr {$c3_n + 0.195}] x
    gate_contact $c5 $row_n [expr {$c5 - 0.135}] [expr {$c5 + 0.135}] x
    rect locali [expr {$c3_n - 0.025}] [expr {$row_n - 0.085}] [expr {$c5 + 0.085}] [expr {$row_n + 0.085}]
    rect locali [expr {$c4 - 0.33}] $n_mid [expr {$c4 - 0.135}] $p_mid

    # d: metal2 from the bottom edge to both halves of the transmission gate
    set d_x [expr {$c1 - 0.22}]
    via1 $d_x $n_mid
    via1 $d_x $p_mid
    rect metal2 [expr {$d_x - $track_w / 2}] 0 [expr {$d_x + $track_w / 2}] [expr {$p_mid + 0.16}]

    # x: both tiers on metal2, then across to the c4 pad
    set x_x [expr {$c1 + 0.22}]
    via1 $x_x $n_mid
    via1 $x_x $p_mid
    rect metal2 [expr {$x_x - $track_w / 2}] [expr {$n_mid - 0.16}] [expr {$x_x + $track_w / 2}] [expr {$p_mid + 0.16}]
    set x_pad [expr {$c4 + 0.2}]
    gate_contact $x_pad $row_p [expr {$c4 - 0.075}] [expr {$c4 + 0.335}] x
    mcon $x_pad $row_p
    via1 $x_pad $row_p x
    rect metal2 [expr {$x_x - $track_w / 2}] [expr {$row_p - $track_w / 2}] [expr {$x_pad + 0.13}] [expr {$row_p + $track_w / 2}]

    # q: output drains up to the top edge
    set q_n [expr {$c5 + 0.22}]
    set q_p [expr {$c5 + 0.245}]
    via1 $q_n $n_mid
    via1 $q_p $p_mid
    rect metal2 [expr {$q_n - $track_w / 2}] [expr {$n_mid - 0.16}] [expr {$q_p + $track_w / 2}] $height

    # ports, in the schematic's order
    label_port d metal2 [expr {$d_x - $track_w / 2}] 0 [expr {$d_x + $track_w / 2}] 0.3 signal
    label_port rclk metal1 0 [lindex $rclk_track 0] $width [lindex $rclk_track 1] signal
    label_port rclk_b metal1 0 [lindex $rclk_b_track 0] $width [lindex $rclk_b_track 1] signal
    label_port q metal2 [expr {$q_n - $track_w / 2}] [expr {$height - 0.3}] [expr {$q_p + $track_w / 2}] $height signal
    label_port vdd metal1 0 [lindex $vdd_track 0] $width [lindex $vdd_track 1] power
    label_port vss metal1 0 [lindex $vss_track 0] $width [lindex $vss_track 1] ground

    box values 0 0 0 0
    units {*}$saved_units
}

dlat::draw
