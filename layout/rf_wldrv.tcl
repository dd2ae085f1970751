# rf_wldrv: word-line driver of one bitcell row, at the cell pitch

namespace eval wldrv {
    # The bitcell's height, from the same read-stack width as in rf_bitcell.tcl, so that sixteen
    # drivers stack beside sixteen rows. The devices need no more than 2.845 um.
    variable height [expr {max(1.215, 0.235 + $::read_stack_w) + 1.63}]
    variable width 7.75

    # met2 tracks (centres), in the gaps between devices
    variable track_width 0.28
    variable track_vss 1.625
    variable track_pb 2.625
    variable track_pa 3.79
    variable track_vdd 4.955
    variable track_vwl 6.725
}

proc wldrv::rect {layer x0 y0 x1 y1} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.3fum $value}]
    paint $layer
}

proc wldrv::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Kit device with its diffusion centred on (x, y). With no gate contacts the
# generated cell is symmetric, so its bounding box is centred on the device.
proc wldrv::device {model name x y args} {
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

# Gate contact on a poly pad 0.27 wide and 0.33 tall. Its li runs along x,
# because the kit's diffusion strips end 0.02 past the diffusion, 0.135 short
# of the pad.
proc wldrv::gate_pad {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    square polycont $x $y 0.17
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

proc wldrv::mcon {x y} {
    square viali $x $y 0.17
}

# via1 on a met2 track, met1 stretched 0.03 along x (via.5a)
proc wldrv::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.26
}

proc wldrv::pin {name layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}

proc wldrv::draw {} {
    variable height
    variable width
    variable track_width
    variable track_vss
    variable track_pb
    variable track_pa
    variable track_vdd
    variable track_vwl

    load rf_wldrv
    box values 0 0 0 0

    # Every device sits between y_low and y_high, at least 0.6 from the cell
    # edges, so that implants of stacked drivers stay 0.38 apart. The pb gates
    # are contacted below that band, the pa and inverter gates above it.
    set y_low 0.6
    set y_high 1.86
    set pad_low 0.28
    set pad_high 2.18

    set gate_m6 1.125
    set gate_m4 2.125
    set gate_m3 3.125
    set gate_m1 4.455
    set gate_m2 5.455
    set gate_m5 6.725
    set strip 0.22
    set finger 0.245

    # Devices
    # Only the two equal M5 halves share diffusion. The kit's contact cuts of
    # two overlapping devices of unequal width land off each other's grid, so
    # the others get their own diffusion and are joined on li.
    device sky130_fd_pr__nfet_01v8 M6 $gate_m6 [expr {$y_high - 0.6}] w 1.2 l 0.15
    device sky130_fd_pr__nfet_01v8 M4 $gate_m4 [expr {$y_low + 0.42}] w 0.84 l 0.15
    device sky130_fd_pr__nfet_01v8 M3 $gate_m3 [expr {$y_low + 0.63}] w 1.26 l 0.15
    device sky130_fd_pr__pfet_01v8 M1 $gate_m1 [expr {$y_low + 0.42}] w 0.84 l 0.15
    device sky130_fd_pr__pfet_01v8 M2 $gate_m2 [expr {$y_low + 0.21}] w 0.42 l 0.15
    foreach name {M5a M5b} side {-1 1} {
        device sky130_fd_pr__pfet_01v8 $name [expr {$gate_m5 + $side * $finger}] [expr {$y_high - 0.625}] w 1.25 l 0.2
    }

    # nwell, full height so that stacked drivers share it
    rect nwell 3.91 0 7.54 $height

    # Taps
    # The ntap sits over M2, whose vdd strip runs up into it.
    set source_m2 [expr {$gate_m2 - $strip}]
    rect psubdiff 0.2 $y_low 0.49 $y_high
    rect psubdiffcont 0.26 0.72 0.43 1.74
    rect locali 0.26 0.7 0.43 1.76
    rect nsubdiff [expr {$source_m2 - 0.145}] 1.29 [expr {$source_m2 + 0.145}] $y_high
    rect nsubdiffcont [expr {$source_m2 - 0.085}] 1.41 [expr {$source_m2 + 0.085}] 1.74
    rect locali [expr {$source_m2 - 0.085}] 0.64 [expr {$source_m2 + 0.085}] 1.76

    # pa: M3 and M1 gates strapped above the band, contact under the pa track
    rect poly [expr {$gate_m3 - 0.075}] $y_high [expr {$gate_m3 + 0.075}] [expr {$pad_high - 0.165}]
    rect poly [expr {$gate_m1 - 0.075}] [expr {$y_low + 0.84}] [expr {$gate_m1 + 0.075}] [expr {$pad_high - 0.165}]
    rect poly [expr {$gate_m3 - 0.075}] [expr {$pad_high - 0.165}] [expr {$gate_m1 + 0.075}] [expr {$pad_high + 0.165}]
    gate_pad $track_pa $pad_high
    mcon $track_pa $pad_high
    via1 $track_pa $pad_high

    # pb: M4 and M2 pads below the band, joined on met1
    foreach gate [list $gate_m4 $gate_m2] {
        rect poly [expr {$gate - 0.075}] [expr {$pad_low + 0.165}] [expr {$gate + 0.075}] $y_low
        gate_pad $gate $pad_low
        mcon $gate $pad_low
    }
    rect metal1 [expr {$gate_m4 - 0.145}] [expr {$pad_low - 0.115}] [expr {$gate_m2 + 0.145}] [expr {$pad_low + 0.115}]
    via1 $track_pb $pad_low

    # nb gates: M6 pad and the strap over both M5 halves
    set strap_x0 [expr {$gate_m5 - $finger - 0.1}]
    set strap_x1 [expr {$gate_m5 + $finger + 0.1}]
    rect poly [expr {$gate_m6 - 0.075}] $y_high [expr {$gate_m6 + 0.075}] $pad_high
    rect poly $strap_x0 $y_high [expr {$strap_x0 + 0.2}] $pad_high
    rect poly [expr {$strap_x1 - 0.2}] $y_high $strap_x1 $pad_high
    rect poly $strap_x0 [expr {$pad_high - 0.165}] $strap_x1 [expr {$pad_high + 0.165}]
    gate_pad $gate_m6 $pad_high
    gate_pad $gate_m5 $pad_high

    # nb: drains of M3, M1 and M2 in the band, up the M3 drain strip to a met1
    # line over the gate contacts
    set drain_m3 [expr {$gate_m3 + $strip}]
    set drain_m1 [expr {$gate_m1 - $strip}]
    set drain_m2 [expr {$gate_m2 + $strip}]
    set nb_low 0.81
    set nb_high 2.58
    foreach x [list $drain_m3 $drain_m1 $drain_m2] {
        mcon $x $nb_low
    }
    rect metal1 [expr {$drain_m3 - 0.145}] [expr {$nb_low - 0.115}] [expr {$drain_m2 + 0.145}] [expr {$nb_low + 0.115}]
    rect locali [expr {$drain_m3 - 0.085}] [expr {$y_high - 0.06}] [expr {$drain_m3 + 0.085}] [expr {$nb_high + 0.085}]
    foreach x [list $gate_m6 $gate_m5] {
        rect locali [expr {$x - 0.085}] $pad_high [expr {$x + 0.085}] [expr {$nb_high + 0.085}]
    }
    foreach x [list $gate_m6 $drain_m3 $gate_m5] {
        mcon $x $nb_high
    }
    rect metal1 [expr {$gate_m6 - 0.145}] [expr {$nb_high - 0.115}] [expr {$gate_m5 + 0.145}] [expr {$nb_high + 0.115}]

    # x: M4 drain to M3 source
    rect locali [expr {$gate_m4 + $strip - 0.085}] 1.05 [expr {$gate_m3 - $strip + 0.085}] 1.25

    # vss: ptap, M6 and M4 sources
    # The line runs out to x 0, so that the bounding box starts at the origin
    # where getcell places the cell.
    set vss_y 0.81
    set source_m6 [expr {$gate_m6 + $strip}]
    set source_m4 [expr {$gate_m4 - $strip}]
    foreach x [list 0.345 $source_m6 $source_m4] {
        mcon $x $vss_y
    }
    rect metal1 0 [expr {$vss_y - 0.13}] [expr {$source_m4 + 0.145}] [expr {$vss_y + 0.13}]
    via1 $track_vss $vss_y

    # vdd: M1 and M2 sources and the ntap
    set vdd_y 1.23
    rect locali [expr {$gate_m1 + $strip - 0.085}] [expr {$vdd_y - 0.085}] [expr {$source_m2 + 0.085}] [expr {$vdd_y + 0.085}]
    mcon $track_vdd $vdd_y
    via1 $track_vdd $vdd_y

    # vwl: shared source of the M5 halves
    mcon $track_vwl 1.0
    via1 $track_vwl 1.0

    # wl: M6 drain and the outer M5 drains, out at the right edge
    set wl_y 1.65
    set drain_m6 [expr {$gate_m6 - $strip}]
    foreach x [list $drain_m6 [expr {$gate_m5 - 2 * $finger}] [expr {$gate_m5 + 2 * $finger}]] {
        mcon $x $wl_y
    }
    rect metal1 [expr {$drain_m6 - 0.145}] [expr {$wl_y - 0.115}] $width [expr {$wl_y + 0.115}]

    # met2 tracks
    # Supplies run the full height and join in the stack. pa and pb stop 0.1
    # short of the edges, because every driver has its own pair of lines.
    set half [expr {$track_width / 2.0}]
    foreach x [list $track_vss $track_vdd $track_vwl] {
        rect metal2 [expr {$x - $half}] 0 [expr {$x + $half}] $height
    }
    foreach x [list $track_pb $track_pa] {
        rect metal2 [expr {$x - $half}] 0.1 [expr {$x + $half}] [expr {$height - 0.1}]
    }

    # Ports, in the order of the schematic
    set middle [expr {$height / 2.0}]
    pin pa metal2 $track_pa $middle
    pin pb metal2 $track_pb $middle
    pin wl metal1 [expr {$width - 0.1}] $wl_y
    pin vwl metal2 $track_vwl $middle
    pin vdd metal2 $track_vdd $middle
    pin vss metal2 $track_vss $middle

    select clear
    box values 0 0 0 0
}

wldrv::draw
