# rf_predec: 2-to-4 predecoder, an nfet row under a pfet row with the input lines between them

namespace eval predec {
    variable height 6.7
    variable width 18.4
    variable slice_pitch 4.13
    variable first_slice 1.84

    # rows
    variable n_top 1.97
    variable p_bottom 4.69
    variable pad_low 2.37
    variable pad_high 4.37

    # input lines on met1, bottom to top
    variable line_y [dict create a1b 2.37 a1 2.77 a0b 3.17 a0 3.57 en 3.97]
}

proc predec::rect {layer x0 y0 x1 y1} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.3fum $value}]
    paint $layer
}

proc predec::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Kit device with its diffusion centred on (x, y). With no gate contacts the
# generated cell is symmetric, so its bounding box is centred on the device.
proc predec::device {model name x y args} {
    set params [sky130::${model}_defaults]
    foreach key {guard topc botc viasrc viadrn viagate full_metal} {
        dict set params $key 0
    }
    foreach {key value} $args {
        dict set params $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$params
    select cell $name
    lassign [lmap value [select bbox] {expr {$value / 200.0}}] x0 y0 x1 y1
    box values {*}[lmap value [list $x0 $y0 $x0 $y0] {format %.3fum $value}]
    move to [format %.3fum [expr {$x - ($x1 - $x0) / 2.0}]] [format %.3fum [expr {$y - ($y1 - $y0) / 2.0}]]
    select clear
}

proc predec::nfet {name x w} {
    variable n_top
    device sky130_fd_pr__nfet_01v8 $name $x [expr {$n_top - $w / 2.0}] w $w l 0.15
}

proc predec::pfet {name x w} {
    variable p_bottom
    device sky130_fd_pr__pfet_01v8 $name $x [expr {$p_bottom + $w / 2.0}] w $w l 0.2
}

# One input through the gap: the nfet gate (L 0.15) and the pfet gate (L 0.2)
# are joined by poly wide enough for both. The wide part keeps 0.13 off both
# diffusions, where the kit's gate ends already reach.
proc predec::gate_column {x_n x_p} {
    variable n_top
    variable p_bottom
    set x0 [expr {min($x_n - 0.075, $x_p - 0.1)}]
    set x1 [expr {max($x_n + 0.075, $x_p + 0.1)}]
    rect poly $x0 [expr {$n_top + 0.13}] $x1 [expr {$p_bottom - 0.13}]
}

# Input gate contact in the low pad row, li up to the input line
proc predec::input_pad {x line} {
    variable pad_low
    variable line_y
    set y [dict get $line_y $line]
    rect poly [expr {$x - 0.135}] [expr {$pad_low - 0.165}] [expr {$x + 0.135}] [expr {$pad_low + 0.165}]
    square polycont $x $pad_low 0.17
    rect locali [expr {$x - 0.085}] [expr {$pad_low - 0.165}] [expr {$x + 0.085}] [expr {max($pad_low + 0.165, $y + 0.085)}]
    square viali $x $y 0.17
}

# via1 landings reach 0.03 past the cut area along x (via.5a, met2.5)
proc predec::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.26
}

# Diffusion strip to met2: mcon and via1 on the strip
proc predec::strip_via {x y} {
    square viali $x $y 0.17
    via1 $x $y
}

# met2 track between two strip vias, at their mean x
proc predec::riser {x0 y0 x1 y1} {
    set x [expr {round(($x0 + $x1) * 100) / 200.0}]
    rect metal2 [expr {$x - 0.14}] [expr {$y0 - 0.13}] [expr {$x + 0.14}] [expr {$y1 + 0.13}]
    return $x
}

proc predec::pin {name layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}

# NAND3 and output inverter of one output. The en devices sit next to the
# NAND output, the a1 ones next to the rail.
proc predec::slice {index left a0_line a1_line} {
    variable n_top
    variable p_bottom
    variable pad_high

    set first [expr {8 * $index + 5}]
    set names [lmap offset {0 1 2 3 4 5 6 7} {format M%d [expr {$first + $offset}]}]
    lassign $names en_p a0_p a1_p en_n a0_n a1_n out_p out_n

    # gate places, pfets at the contacted pitch of 0.49, nfets at 0.44
    set x_en [expr {$left + 0.39}]
    set x_a0 [expr {$left + 1.44}]
    set x_a1n [expr {$left + 1.88}]
    set x_a1p [expr {$left + 1.93}]
    set x_out [expr {$left + 3.225}]

    # Devices
    # Only devices of equal width share diffusion, so that the kit's contact
    # cuts of the two land on each other.
    nfet $en_n $x_en 1.26
    nfet $a0_n $x_a0 0.84
    nfet $a1_n $x_a1n 0.84
    nfet ${out_n}a [expr {$x_out - 0.22}] 0.84
    nfet ${out_n}b [expr {$x_out + 0.22}] 0.84
    pfet $en_p $x_en 0.84
    pfet $a0_p $x_a0 0.42
    pfet $a1_p $x_a1p 0.42
    pfet ${out_p}a [expr {$x_out - 0.245}] 1.25
    pfet ${out_p}b [expr {$x_out + 0.245}] 1.25

    # Inputs
    gate_column $x_en $x_en
    gate_column $x_a0 $x_a0
    gate_column $x_a1n $x_a1p
    input_pad $x_en en
    input_pad $x_a0 $a0_line
    input_pad $x_a1p $a1_line

    # series node between the en nfet and the a0 nfet
    rect locali [expr {$x_en + 0.135}] 1.45 [expr {$x_a0 - 0.135}] 1.62

    # Output inverter gates, strapped in the high pad row
    foreach side {-1 1} {
        gate_column [expr {$x_out + $side * 0.22}] [expr {$x_out + $side * 0.245}]
    }
    rect poly [expr {$x_out - 0.345}] [expr {$pad_high - 0.165}] [expr {$x_out + 0.345}] [expr {$pad_high + 0.165}]
    square polycont $x_out $pad_high 0.17

    # NAND output, on li under the pfet row to the inverter gate contact
    set drain_p [expr {$x_en - 0.245}]
    set drain_n [expr {$x_en - 0.22}]
    foreach x [list $drain_p [expr {$x_a0 + 0.245}]] {
        rect locali [expr {$x - 0.085}] [expr {$pad_high - 0.085}] [expr {$x + 0.085}] $p_bottom
    }
    rect locali [expr {$drain_p - 0.085}] [expr {$pad_high - 0.085}] [expr {$x_out + 0.165}] [expr {$pad_high + 0.085}]
    strip_via $drain_n 1.55
    strip_via $drain_p 5.0
    riser $drain_n 1.55 $drain_p 5.0

    # vss and vdd strips out to the rails
    foreach x [list [expr {$x_a1n + 0.22}] [expr {$x_out - 0.44}] [expr {$x_out + 0.44}]] {
        rect locali [expr {$x - 0.085}] 0.19 [expr {$x + 0.085}] [expr {$n_top - 0.8}]
    }
    foreach x [list [expr {$x_en + 0.245}] [expr {$x_a0 - 0.245}] [expr {$x_a1p + 0.245}] \
                   [expr {$x_out - 0.49}] [expr {$x_out + 0.49}]] {
        rect locali [expr {$x - 0.085}] [expr {$p_bottom + 0.4}] [expr {$x + 0.085}] 6.46
    }

    # output up to the top edge
    strip_via $x_out 1.55
    strip_via $x_out 5.3
    rect metal2 [expr {$x_out - 0.14}] 1.42 [expr {$x_out + 0.14}] 6.7
    return $x_out
}

proc predec::draw {} {
    variable height
    variable width
    variable slice_pitch
    variable first_slice
    variable n_top
    variable p_bottom
    variable line_y

    load rf_predec
    box values 0 0 0 0

    # Rails and taps
    rect psubdiff 0.2 0.15 [expr {$width - 0.2}] 0.44
    rect psubdiffcont 0.32 0.21 [expr {$width - 0.32}] 0.38
    rect locali 0.24 0.19 [expr {$width - 0.24}] 0.4
    rect viali 0.32 0.21 [expr {$width - 0.32}] 0.38
    rect metal1 0 0 $width 0.49
    rect nwell 0 3.2 $width $height
    rect nsubdiff 0.2 6.21 [expr {$width - 0.2}] 6.5
    rect nsubdiffcont 0.32 6.27 [expr {$width - 0.32}] 6.44
    rect locali 0.24 6.25 [expr {$width - 0.24}] 6.46
    rect viali 0.32 6.27 [expr {$width - 0.32}] 6.44
    rect metal1 0 6.16 $width 6.55

    # Address inverters, sharing their rail strips
    set gate_a0 0.69
    nfet M2 $gate_a0 0.42
    nfet M4 [expr {$gate_a0 + 0.44}] 0.42
    pfet M1 $gate_a0 0.84
    pfet M3 [expr {$gate_a0 + 0.49}] 0.84
    gate_column $gate_a0 $gate_a0
    gate_column [expr {$gate_a0 + 0.44}] [expr {$gate_a0 + 0.49}]
    input_pad $gate_a0 a0
    input_pad [expr {$gate_a0 + 0.49}] a1
    rect locali [expr {$gate_a0 + 0.135}] 0.19 [expr {$gate_a0 + 0.305}] [expr {$n_top - 0.4}]
    rect locali [expr {$gate_a0 + 0.16}] [expr {$p_bottom + 0.8}] [expr {$gate_a0 + 0.33}] 6.46
    foreach {line x_n x_p} [list a0b [expr {$gate_a0 - 0.22}] [expr {$gate_a0 - 0.245}] \
                                 a1b [expr {$gate_a0 + 0.66}] [expr {$gate_a0 + 0.735}]] {
        strip_via $x_n 1.76
        strip_via $x_p 5.1
        set x [riser $x_n 1.76 $x_p 5.1]
        via1 $x [dict get $line_y $line]
        dict set line_start $line [expr {$x - 0.16}]
    }
    foreach line {a0 a1 en} {
        dict set line_start $line 0
    }

    # Output slices
    set outputs {}
    for {set index 0} {$index < 4} {incr index} {
        set a0_line [expr {$index & 1 ? "a0" : "a0b"}]
        set a1_line [expr {$index & 2 ? "a1" : "a1b"}]
        lappend outputs [slice $index [expr {$first_slice + $index * $slice_pitch}] $a0_line $a1_line]
    }

    # Input lines, out to the last gate that takes them
    set line_end [expr {$first_slice + 3 * $slice_pitch + 2.1}]
    dict for {line y} $line_y {
        rect metal1 [dict get $line_start $line] [expr {$y - 0.13}] $line_end [expr {$y + 0.13}]
    }

    # Ports, in the order of the schematic
    pin a0 metal1 0.1 [dict get $line_y a0]
    pin a1 metal1 0.1 [dict get $line_y a1]
    pin en metal1 0.1 [dict get $line_y en]
    foreach name {y0 y1 y2 y3} x $outputs {
        pin $name metal2 $x [expr {$height - 0.1}]
    }
    pin vdd metal1 0.1 6.355
    pin vss metal1 0.1 0.245

    select clear
    box values 0 0 0 0
}

predec::draw
