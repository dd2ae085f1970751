# Output latch of one column, stacked on rf_rdsense

namespace eval olatch {
    variable width 6.4
    variable height 6.35
    variable track_d 1.9
    variable track_q 3.3
    variable track_vss 4.7
}

proc olatch::rect {layer x0 y0 x1 y1} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.3fum $value}]
    paint $layer
}

# Metal1 gets the extra 0.03 um of via.5a along stretch, metal2 along the track.
proc olatch::via1 {x y {stretch x}} {
    set m1_x [expr {$stretch eq "x" ? 0.16 : 0.13}]
    set m1_y [expr {$stretch eq "x" ? 0.13 : 0.16}]
    rect metal1 [expr {$x - $m1_x}] [expr {$y - $m1_y}] [expr {$x + $m1_x}] [expr {$y + $m1_y}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc olatch::mcon {x0 y0 x1 y1} {
    rect locali $x0 $y0 $x1 $y1
    rect mcon $x0 $y0 $x1 $y1
}

# Tap along x: licon row, li and tap diffusion stretched at the ends, as the kit's subconn_draw does
proc olatch::tap {contact diffusion x0 y0 x1 y1} {
    rect $contact $x0 $y0 $x1 $y1
    rect locali [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
    rect $diffusion [expr {$x0 - 0.12}] $y0 [expr {$x1 + 0.12}] $y1
    rect mcon $x0 $y0 $x1 $y1
}

# gencell drops a device by its bounding box, and a one-sided gate contact moves the
# gate off the cell origin, so we find the gate after placing and shift it onto (x, y).
proc olatch::device {name model x y args} {
    set params [sky130::${model}_defaults]
    dict set params guard 0
    foreach {key value} $args {
        dict set params $key $value
    }
    box values -20um -20um -20um -20um
    magic::gencell sky130::$model $name {*}$params
    select cell $name

    select area [expr {[string match *pfet* $model] ? "pfet" : "nfet"}]
    lassign [select bbox] gate_x0 gate_y0 gate_x1 gate_y1
    select cell $name
    lassign [box values] cell_x0 cell_y0
    move to [format %.3fum [expr {$cell_x0 + $x - ($gate_x0 + $gate_x1) / 2.0}]] \
        [format %.3fum [expr {$cell_y0 + $y - ($gate_y0 + $gate_y1) / 2.0}]]
    select clear
}

proc olatch::label_port {name layer x0 y0 x1 y1 use} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.3fum $value}]
    label $name c $layer
    port make
    port use $use
    port class inout
}

proc olatch::draw {} {
    variable width
    variable height
    variable track_d
    variable track_q
    variable track_vss

    load rf_olatch
    set saved_units [units]
    units microns
    box values 0 0 0 0

    # Two tiers around a shared vdd rail: nfets, en line, pfets, vdd, pfets, nfets.
    # Gates run vertically, strip centres sit at l/2 + 0.145 from the gate, and a gate
    # contact centre is w/2 + 0.275 (nfet) or w/2 + 0.32 (pfet) from the gate centre.
    # prow1 clears 0.21 between a contact pad and the bare gate end above it (poly.2),
    # nrow2 keeps 0.34 from the upper wells to the nfets (diff/tap.9)
    set nrow1 1.0
    set prow1 2.3
    set prow2 3.89
    set nrow2 5.34
    set enable_inverter 0.9
    set pass_gate 2.13
    set feedback 3.18
    set hold 4.23
    set x_inverter 1.2
    set buffer 3.545
    set x_track 2.655
    set enb_track 0.67

    # lower tier: en inverter, transmission gate and clocked feedback
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    device M2 $nfet $enable_inverter $nrow1 w 0.42 l 0.15 topc 1 botc 0
    device M3 $nfet $pass_gate $nrow1 w 0.42 l 0.15 topc 1 botc 0
    device M9 $nfet $feedback $nrow1 w 0.42 l 0.15 topc 0 botc 1 viagate 0
    device M10 $nfet $hold $nrow1 w 0.42 l 0.15 topc 0 botc 0
    device M1 $pfet $enable_inverter $prow1 w 0.42 l 0.2 topc 0 botc 0
    device M4 $pfet $pass_gate $prow1 w 0.42 l 0.2 topc 1 botc 0 viagate 0
    device M8 $pfet $feedback $prow1 w 0.42 l 0.2 topc 0 botc 1
    device M7 $pfet $hold $prow1 w 0.42 l 0.2 topc 1 botc 0 viagate 0

    # vss rail, ptap and source strips
    # The ptap sits 0.05 high so its psdm stays 0.38 from the sense's ptap below (psd.2),
    # else Magic fills the gap in the parent and leaves a notch.
    rect metal1 0 0.15 $width [expr {$nrow1 - 0.35}]
    tap psc psd 5.1 0.365 6.0 0.535
    via1 $track_vss 0.4 x
    foreach x [list [expr {$enable_inverter + 0.22}] [expr {$hold + 0.22}]] {
        rect metal1 [expr {$x - 0.115}] 0.6 [expr {$x + 0.115}] $nrow1
    }

    # en line over the contacts of M2, M3 and M8, shared gates of M1/M2 and M7/M10 under it
    rect metal1 0 [expr {$nrow1 + 0.37}] $width [expr {$prow1 - 0.415}]
    foreach x [list $enable_inverter $hold] {
        rect poly [expr {$x - 0.075}] [expr {$nrow1 + 0.3}] [expr {$x + 0.075}] [expr {$prow1 - 0.3}]
    }

    # d on the track, to both halves of the transmission gate
    via1 $track_d $nrow1 y
    via1 $track_d $prow1 y
    rect metal2 [expr {$track_d - 0.14}] 0 [expr {$track_d + 0.14}] [expr {$prow1 + 0.16}]

    # x, hold_n and hold_p bridges between neighbouring strips, full strip height so the
    # via pads on x leave no metal1 notch
    foreach left [list $pass_gate $feedback] right [list $feedback $hold] {
        rect metal1 [expr {$left + 0.105}] [expr {$nrow1 - 0.21}] [expr {$right - 0.105}] [expr {$nrow1 + 0.21}]
        rect metal1 [expr {$left + 0.13}] [expr {$prow1 - 0.21}] [expr {$right - 0.13}] [expr {$prow1 + 0.21}]
    }

    # x up to the inverter of the upper tier
    via1 $x_track $nrow1 x
    via1 $x_track $prow1 x
    via1 $x_track [expr {$prow2 + 0.53}] y
    mcon [expr {$x_track - 0.085}] [expr {$prow2 + 0.445}] [expr {$x_track + 0.085}] [expr {$prow2 + 0.615}]
    rect metal2 [expr {$x_track - 0.14}] [expr {$nrow1 - 0.16}] [expr {$x_track + 0.14}] [expr {$prow2 + 0.69}]

    # enb: the inverter drains are joined on met2, li runs to the M9 and M4 gates
    via1 $enb_track $nrow1 y
    via1 $enb_track $prow1 y
    rect metal2 [expr {$enb_track - 0.14}] [expr {$nrow1 - 0.16}] [expr {$enb_track + 0.14}] [expr {$prow1 + 0.16}]
    set x0 [expr {$enable_inverter - 0.305}]
    rect locali $x0 [expr {$nrow1 - 0.59}] [expr {$x0 + 0.17}] $nrow1
    rect locali $x0 [expr {$nrow1 - 0.59}] [expr {$feedback + 0.165}] [expr {$nrow1 - 0.42}]
    set x0 [expr {$enable_inverter - 0.33}]
    rect locali $x0 $prow1 [expr {$x0 + 0.17}] [expr {$prow1 + 0.615}]
    rect locali $x0 [expr {$prow1 + 0.445}] [expr {$pass_gate + 0.165}] [expr {$prow1 + 0.615}]

    # shared vdd rail, ntap and source strips of both tiers
    set rail_bottom [expr {$prow1 + 0.35}]
    set rail_top [expr {$prow2 - 0.64}]
    rect metal1 0 $rail_bottom $width $rail_top
    tap nsc nsd 5.1 2.865 6.0 3.035
    foreach x [list [expr {$enable_inverter + 0.245}] [expr {$hold + 0.245}]] {
        rect metal1 [expr {$x - 0.115}] $prow1 [expr {$x + 0.115}] [expr {$rail_bottom + 0.05}]
    }
    foreach x [list [expr {$x_inverter - 0.245}] [expr {$buffer + 0.245}]] {
        rect metal1 [expr {$x - 0.115}] [expr {$rail_top - 0.05}] [expr {$x + 0.115}] $prow2
    }
    # the generated wells reach 0.71 below M8 and 0.81 above M11, so the rail well takes them in
    rect nwell 0 [expr {$prow1 - 0.71}] $width [expr {$prow2 + 0.81}]

    # upper tier: x inverter and output buffer
    device M5 $pfet $x_inverter $prow2 w 0.42 l 0.2 topc 1 botc 0 viagate 0
    device M6 $nfet $x_inverter $nrow2 w 0.42 l 0.15 topc 0 botc 0
    device M11 $pfet $buffer $prow2 w 1.0 l 0.2 topc 0 botc 0
    device M12 $nfet $buffer $nrow2 w 0.5 l 0.15 topc 0 botc 1 viagate 0
    rect poly [expr {$x_inverter - 0.075}] [expr {$prow2 + 0.63}] [expr {$x_inverter + 0.075}] [expr {$nrow2 - 0.3}]
    # M11's full gate length up to M12's contact, a narrower neck leaves a poly.2 notch under the pad
    rect poly [expr {$buffer - 0.1}] [expr {$prow2 + 0.55}] [expr {$buffer + 0.1}] [expr {$nrow2 - 0.65}]

    # x from its track to the M5/M6 gate
    rect locali [expr {$x_inverter - 0.165}] [expr {$prow2 + 0.445}] [expr {$x_track + 0.085}] [expr {$prow2 + 0.615}]

    # xb: inverter drains, li to the buffer gate and down to the M7/M10 gate
    set xb_y [expr {$nrow2 - 0.525}]
    rect metal1 1.305 [expr {$prow2 - 0.21}] 1.56 [expr {$nrow2 + 0.21}]
    mcon 1.345 [expr {$xb_y - 0.085}] 1.515 [expr {$xb_y + 0.085}]
    rect locali 1.3 [expr {$xb_y - 0.085}] [expr {$hold + 0.085}] [expr {$xb_y + 0.085}]
    rect locali [expr {$hold - 0.085}] [expr {$prow1 + 0.445}] [expr {$hold + 0.085}] [expr {$xb_y + 0.085}]

    # q: buffer drains up the track
    rect metal1 [expr {$track_q - 0.115}] $prow2 [expr {$track_q + 0.14}] $nrow2
    via1 $track_q $nrow2 y
    rect metal2 [expr {$track_q - 0.14}] [expr {$nrow2 - 0.16}] [expr {$track_q + 0.14}] $height

    # top vss rail, ptap and source strips
    rect metal1 0 [expr {$nrow2 + 0.39}] $width [expr {$nrow2 + 0.9}]
    tap psc psd 5.1 [expr {$nrow2 + 0.56}] 6.0 [expr {$nrow2 + 0.73}]
    via1 $track_vss [expr {$nrow2 + 0.645}] x
    foreach x [list [expr {$x_inverter - 0.22}] [expr {$buffer + 0.22}]] {
        rect metal1 [expr {$x - 0.115}] $nrow2 [expr {$x + 0.115}] [expr {$nrow2 + 0.44}]
    }
    rect metal2 [expr {$track_vss - 0.14}] 0 [expr {$track_vss + 0.14}] $height

    # ports
    label_port d metal2 [expr {$track_d - 0.14}] 0 [expr {$track_d + 0.14}] 0.3 signal
    label_port en metal1 0 [expr {$nrow1 + 0.37}] $width [expr {$prow1 - 0.415}] signal
    label_port q metal2 [expr {$track_q - 0.14}] [expr {$height - 0.3}] [expr {$track_q + 0.14}] $height signal
    label_port vdd metal1 0 $rail_bottom $width $rail_top power
    label_port vss metal2 [expr {$track_vss - 0.14}] 0 [expr {$track_vss + 0.14}] 0.3 ground

    box values 0 0 0 0
    units {*}$saved_units
}

olatch::draw
