# Weak-write rail, with its enable buffer, vdd switch and divider

namespace eval vwl {
    variable width 9.8
    variable height 16.5
}

proc vwl::rect {layer x0 y0 x1 y1} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.3fum $value}]
    paint $layer
}

# The extra 0.03 um of via.5a goes along stretch on metal1 and along y on metal2
proc vwl::via1 {x y {stretch y}} {
    set m1_x [expr {$stretch eq "x" ? 0.16 : 0.13}]
    set m1_y [expr {$stretch eq "x" ? 0.13 : 0.16}]
    rect metal1 [expr {$x - $m1_x}] [expr {$y - $m1_y}] [expr {$x + $m1_x}] [expr {$y + $m1_y}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc vwl::mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Poly pad with its contact centred on (x, y), li 0.08 past the contact at both
# ends along x (li.5)
proc vwl::gate_contact {x y pad_x0 pad_x1} {
    rect poly $pad_x0 [expr {$y - 0.165}] $pad_x1 [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# Tap row along x, as the kit's subconn_draw lays it out
proc vwl::tap {contact diffusion x0 y0 x1 y1} {
    rect $contact $x0 $y0 $x1 $y1
    rect mcon $x0 $y0 $x1 $y1
    rect locali [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
    rect $diffusion [expr {$x0 - 0.12}] [expr {$y0 - 0.05}] [expr {$x1 + 0.12}] [expr {$y1 + 0.05}]
}

# Kit device with its origin on (x, y). With both or neither gate contacts a
# generated transistor is centred on its gates.
proc vwl::device {model name x y args} {
    set params [sky130::${model}_defaults]
    if {[dict exists $params topc]} {
        dict set params topc 0
        dict set params botc 0
    }
    foreach {key value} [list guard 0 {*}$args] {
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

proc vwl::label_port {name layer x0 y0 x1 y1 use} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.3fum $value}]
    label $name c $layer
    port make
    port use $use
    port class inout
}

proc vwl::draw {} {
    variable width
    variable height

    load rf_vwl
    set saved_units [units]
    units microns
    box values 0 0 0 0

    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8

    # Bottom to top: buffer and footer, divider, vwl bus, switch, vdd rail.
    # The divider's guard ring sits under the vss rail, and a metal2 strap at
    # each side carries vdd (left) and en (right) past the divider.
    set vdd_low {0.15 0.48}
    set vss_track {2.70 3.30}
    set vwl_track {11.80 12.80}
    set vdd_track {15.55 16.45}
    set vdd_strap {0.20 0.80}
    set en_strap {9.03 9.43}

    # buffer: wk_b | M1 | vdd | M3 | en over wk_b | M2 | vss | M4 | en
    set g1 1.9
    set g2 [expr {$g1 + 0.44}]
    set p_mid 0.93
    set n_mid 2.03
    set pad_y 1.46
    device $pfet M1 $g1 $p_mid w 0.42 l 0.15
    device $pfet M3 $g2 $p_mid w 0.42 l 0.15
    device $nfet M2 $g1 $n_mid w 0.42 l 0.15
    device $nfet M4 $g2 $n_mid w 0.42 l 0.15
    foreach x [list $g1 $g2] {
        rect poly [expr {$x - 0.075}] 1.14 [expr {$x + 0.075}] 1.82
    }

    # low vdd rail, ntap and well
    rect metal1 0 [lindex $vdd_low 0] 3.2 [lindex $vdd_low 1]
    tap nsc nsd 0.72 0.23 2.80 0.40
    rect nwell 0 0 3.2 1.475
    set x [expr {$g1 + 0.22}]
    rect metal1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] 0.82
    rect metal1 [expr {$x - 0.115}] 2.14 [expr {$x + 0.115}] 2.8

    # wk from the bottom edge to the M1/M2 gate
    set wk_x 1.25
    gate_contact $wk_x $pad_y [expr {$wk_x - 0.135}] [expr {$g1 + 0.075}]
    mcon $wk_x $pad_y
    via1 $wk_x $pad_y
    rect metal2 [expr {$wk_x - 0.14}] 0 [expr {$wk_x + 0.14}] [expr {$pad_y + 0.16}]

    # wk_b: drains joined on metal1, li across to the M3/M4 gate
    set wk_b_x [expr {$g1 - 0.22}]
    rect metal1 [expr {$wk_b_x - 0.115}] $p_mid [expr {$wk_b_x + 0.115}] $n_mid
    mcon $wk_b_x $pad_y
    gate_contact [expr {$g2 + 0.06}] $pad_y [expr {$g2 - 0.075}] [expr {$g2 + 0.195}]
    rect locali [expr {$wk_b_x - 0.085}] [expr {$pad_y - 0.085}] [expr {$g2 + 0.225}] [expr {$pad_y + 0.085}]

    # en: drains joined on metal1, metal2 to the footer and the strap
    set en_x [expr {$g2 + 0.22}]
    rect metal1 [expr {$en_x - 0.115}] $p_mid [expr {$en_x + 0.115}] $n_mid
    via1 $en_x $p_mid
    rect metal2 [expr {$en_x - 0.14}] [expr {$p_mid - 0.14}] [lindex $en_strap 1] [expr {$p_mid + 0.14}]

    # footer M6, its gate pad below and its drain up to the divider's last unit
    set footer 8.4
    set footer_y 1.5
    set footer_pad 0.225
    device $nfet M6 $footer $footer_y w 2 l 0.15
    rect poly [expr {$footer - 0.075}] $footer_pad [expr {$footer + 0.075}] 0.5
    gate_contact $footer $footer_pad [expr {$footer - 0.135}] [expr {$footer + 0.135}]
    mcon $footer $footer_pad
    via1 $footer $footer_pad x
    rect metal2 [expr {$footer - 0.14}] $footer_pad [expr {$footer + 0.14}] [expr {$p_mid + 0.14}]
    set x [expr {$footer - 0.22}]
    rect metal1 [expr {$x - 0.115}] 2.4 [expr {$x + 0.115}] 2.8

    # vss rail over the bottom of the guard ring
    rect metal1 0 [lindex $vss_track 0] $width [lindex $vss_track 1]

    # Divider: ten units of one generated array, so that they match, with the
    # kit's guard ring as their body tie. The generator's l 4 draws a 3.84 um
    # body, which Magic extracts as L 4.
    set bank_x 4.9
    set bank_y 7.53
    device sky130_fd_pr__res_high_po_0p35 divider $bank_x $bank_y l 4 nx 10 guard 1
    rect mcon 0.9 2.8 8.9 2.97

    # Units R1 to R10 from the left. vwl joins R1 and R2 at the top and the
    # chain runs on as a serpentine, so rb ends at the bottom of R10.
    set unit {}
    for {set index 0} {$index < 10} {incr index} {
        lappend unit [expr {$bank_x - 3.735 + 0.83 * $index}]
    }
    set top_strap {11.16 11.58}
    set bottom_strap {3.48 3.90}
    foreach {left right} {0 1 2 3 4 5 6 7 8 9} {
        rect metal1 [expr {[lindex $unit $left] - 0.125}] [lindex $top_strap 0] \
            [expr {[lindex $unit $right] + 0.125}] [lindex $top_strap 1]
    }
    foreach {left right} {1 2 3 4 5 6 7 8} {
        rect metal1 [expr {[lindex $unit $left] - 0.125}] [lindex $bottom_strap 0] \
            [expr {[lindex $unit $right] + 0.125}] [lindex $bottom_strap 1]
    }
    rect metal1 [expr {[lindex $unit 0] - 0.125}] [lindex $top_strap 0] \
        [expr {[lindex $unit 1] + 0.125}] [lindex $vwl_track 1]

    # vdd into R1, rb from R10 down to the footer drain
    set tap_y 3.75
    via1 [lindex $unit 0] $tap_y
    rect metal2 [lindex $vdd_strap 0] [expr {$tap_y - 0.16}] [expr {[lindex $unit 0] + 0.13}] [expr {$tap_y + 0.16}]
    set drain [expr {$footer + 0.22}]
    via1 $drain $footer_y
    via1 [lindex $unit 9] $tap_y
    rect metal2 [expr {$drain - 0.14}] [expr {$footer_y - 0.16}] [expr {[lindex $unit 9] + 0.14}] [expr {$tap_y + 0.16}]

    # vwl bus
    rect metal1 0 [lindex $vwl_track 0] $width [lindex $vwl_track 1]

    # Switch M5, sixteen fingers of 2 um. Sources go up to the vdd rail, drains
    # down to the vwl bus, and li straps join the gate pads that the generator
    # alternates above and below.
    set switch_x $bank_x
    set switch_y 14.0
    device $pfet M5 $switch_x $switch_y w 2 l 0.15 nf 16 topc 1 botc 1 viagate 0
    rect nwell 0 12.7 $width $height
    for {set index 0} {$index <= 16} {incr index} {
        set x [expr {$switch_x - 3.84 + 0.48 * $index}]
        if {$index % 2 == 0} {
            rect metal1 [expr {$x - 0.115}] [expr {$switch_y + 0.9}] [expr {$x + 0.115}] [expr {[lindex $vdd_track 0] + 0.15}]
        } else {
            rect metal1 [expr {$x - 0.115}] [expr {[lindex $vwl_track 1] - 0.1}] [expr {$x + 0.115}] [expr {$switch_y - 0.9}]
        }
    }
    set strap_right [expr {$switch_x + 4.4}]
    rect locali [expr {$switch_x - 3.285}] [expr {$switch_y + 1.235}] $strap_right [expr {$switch_y + 1.405}]
    rect locali [expr {$switch_x - 3.765}] [expr {$switch_y - 1.405}] $strap_right [expr {$switch_y - 1.235}]
    rect locali [expr {$strap_right - 0.3}] [expr {$switch_y - 1.405}] $strap_right [expr {$switch_y + 1.405}]

    # en strap from the buffer up to the switch gates
    set x [expr {$strap_right - 0.13}]
    mcon $x $switch_y
    via1 $x $switch_y
    rect metal2 [lindex $en_strap 0] [expr {$p_mid - 0.14}] [lindex $en_strap 1] [expr {$switch_y + 0.16}]

    # top vdd rail and ntap, tied to the low rail by the vdd strap
    rect metal1 0 [lindex $vdd_track 0] $width [lindex $vdd_track 1]
    tap nsc nsd 0.72 15.80 9.08 15.97
    rect metal2 [lindex $vdd_strap 0] 0.10 [lindex $vdd_strap 1] [lindex $vdd_track 1]
    foreach y [list 0.315 16.0] {
        via1 0.5 $y x
    }

    # ports, in the schematic's order
    label_port wk metal2 [expr {$wk_x - 0.14}] 0 [expr {$wk_x + 0.14}] 0.3 signal
    label_port vwl metal1 0 [lindex $vwl_track 0] $width [lindex $vwl_track 1] power
    label_port vdd metal1 0 [lindex $vdd_track 0] $width [lindex $vdd_track 1] power
    label_port vss metal1 0 [lindex $vss_track 0] $width [lindex $vss_track 1] ground

    box values 0 0 0 0
    units {*}$saved_units
}

vwl::draw
