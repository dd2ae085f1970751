# Write driver of the rf16x16 column, drawn below the cell stack

set pitch 6.4
set driver_w $write_driver_w
set driver_l $write_driver_l

# column tracks (met2 centres)
set track_w 0.28
set wbl_x 0.5
set d_x 1.9
set wblb_x 3.3
set vss_x 4.7

proc um {value} {
    format %.3fum $value
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
}

# Generated device with its diffusion centred on (x, y). The kit centres the
# cell on its own bounding box, so a missing top or bottom gate contact shifts
# the diffusion off the cell origin by half the difference.
proc mos {type name x y args} {
    set p [sky130::${type}_defaults]
    dict set p guard 0
    # Gate pads come without met1, so that rails and gate lines can pass over
    # them. gate_contact adds the mcon where a pad is used.
    dict set p viagate 0
    foreach {key value} $args {
        dict set p $key $value
    }
    if {[string match *pfet* $type]} {
        set pad 0.485                                ;# gate pad reach at L 0.2
    } else {
        set pad 0.44                                 ;# gate pad reach at L 0.15
    }
    set top [expr {[dict get $p topc] ? $pad : 0.13}]        ;# poly.8 endcap
    set bottom [expr {[dict get $p botc] ? $pad : 0.13}]
    if {[dict get $p nf] > 1} {
        set top $pad
        set bottom $pad
    }
    set origin_y [expr {$y + ($top - $bottom) / 2.0}]

    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$p
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [um $x] [um $origin_y]
    identify $name
    select clear
}

# via1 landings reach 0.03 past the cut area along x (via.5a, met2.5)
proc via1 {x y} {
    set x0 [expr {$x - 0.13}]
    set x1 [expr {$x + 0.13}]
    set y0 [expr {$y - 0.13}]
    set y1 [expr {$y + 0.13}]
    rect m1 [expr {$x0 - 0.03}] $y0 [expr {$x1 + 0.03}] $y1
    rect m2 [expr {$x0 - 0.03}] $y0 [expr {$x1 + 0.03}] $y1
    rect via1 $x0 $y0 $x1 $y1
}

# mcon on a generated gate pad, with met1 as the kit draws it
proc gate_contact {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc rf_wdrv {} {
    global pitch driver_w driver_l track_w wbl_x d_x wblb_x vss_x

    cellname create rf_wdrv
    load rf_wdrv
    set half [expr {$track_w / 2.0}]

    # The right half repeats the left one a track pair over, so that M8/M7
    # see the same tracks and neighbours as M6/M5.
    set shift [expr {$wblb_x - $wbl_x}]

    # x places, with the driver drain strips right on their bit line tracks
    set nfet_strip 0.22                              ;# contact offsets of the kit's devices
    set pfet_strip 0.245
    set finger 0.245
    set driver_n [expr {$wbl_x + $nfet_strip}]
    set driver_p [expr {$wbl_x + 2 * $finger}]
    set inverter 2.39
    set pull_w 0.5                                   ;# pull-up finger, two make the 1.0 um

    # y places
    set inv_n_w 0.84
    set n_w [expr {max($driver_w, $inv_n_w)}]
    set n_bottom 0.67                                ;# difftap.3 0.27 to the ptap
    set n_top [expr {$n_bottom + $n_w}]
    set low [expr {$n_top + 0.275}]                  ;# nfet gate pads, n1
    set p_bottom [expr {$n_top + 1.02}]              ;# two met1 rows at met1.2
    set high [expr {$p_bottom - 0.32}]               ;# pfet gate pads, d and n2
    set tap [expr {$p_bottom + 2.1}]                 ;# licon.14 to the top gate pads
    set height [expr {$tap + 0.45}]                  ;# difftap.10 nwell around the ntap

    # substrate tap and vss rail
    rect psd 0.3 0.13 6.1 0.40
    rect li 0.34 0.18 6.06 0.35
    rect psc 0.42 0.18 5.98 0.35
    rect m1 0 0.10 $pitch 0.43
    rect mcon 0.42 0.18 5.98 0.35

    # nwell, tap and vdd rail
    rect nwell 0 [expr {$p_bottom - 0.52}] $pitch $height     ;# covers the kit's pfet wells
    rect nsd 0.3 $tap 6.1 [expr {$tap + 0.27}]
    rect li 0.34 [expr {$tap + 0.05}] 6.06 [expr {$tap + 0.22}]
    rect nsc 0.42 [expr {$tap + 0.05}] 5.98 [expr {$tap + 0.22}]
    rect m1 0 [expr {$tap - 0.03}] $pitch [expr {$tap + 0.32}]
    rect mcon 0.42 [expr {$tap + 0.05}] 5.98 [expr {$tap + 0.22}]

    # devices
    foreach side {0 1} {
        set dx [expr {$side * $shift}]
        set pull_up [expr {$side ? "M7" : "M5"}]
        set pull_down [expr {$side ? "M8" : "M6"}]
        set inv_p [expr {$side ? "M3" : "M1"}]
        set inv_n [expr {$side ? "M4" : "M2"}]
        set inv_w [expr {$side ? 1.26 : 1.68}]
        mos sky130_fd_pr__nfet_01v8 $pull_down [expr {$driver_n + $dx}] \
            [expr {$n_top - $driver_w / 2.0}] w $driver_w l $driver_l topc 1 botc 0
        mos sky130_fd_pr__pfet_01v8 $pull_up [expr {$driver_p + $dx}] \
            [expr {$p_bottom + $pull_w / 2.0}] w $pull_w l 0.2 nf 2
        mos sky130_fd_pr__nfet_01v8 $inv_n [expr {$inverter + $dx}] \
            [expr {$n_top - $inv_n_w / 2.0}] w $inv_n_w l 0.15 topc 1 botc 0
        mos sky130_fd_pr__pfet_01v8 $inv_p [expr {$inverter + $dx}] \
            [expr {$p_bottom + $inv_w / 2.0}] w $inv_w l 0.2 topc 0 botc 1
    }

    foreach side {0 1} {
        set dx [expr {$side * $shift}]
        set track [expr {$wbl_x + $dx}]
        set xn [expr {$driver_n + $dx}]
        set xp [expr {$driver_p + $dx}]
        set xi [expr {$inverter + $dx}]
        set inv_w [expr {$side ? 1.26 : 1.68}]

        # driver gates
        # At L 0.2 the kit alternates the gate pads of the two pfet fingers, so
        # a poly strap below the diffusion ties the right finger to the left pad.
        set pad_p [expr {$xp - $finger}]
        rect poly [expr {$pad_p - 0.165}] [expr {$n_top + 0.38}] [expr {$xn + 0.165}] [expr {$p_bottom - 0.43}]
        rect poly [expr {$pad_p + 0.1}] [expr {$p_bottom - 0.40}] [expr {$xp + $finger + 0.1}] [expr {$p_bottom - 0.13}]

        # inverter gates
        rect poly [expr {$xi - 0.165}] [expr {$n_top + 0.38}] [expr {$xi + 0.165}] [expr {$p_bottom - 0.43}]

        # sources to the rails
        rect m1 [expr {$xn + $nfet_strip - 0.115}] 0.30 [expr {$xn + $nfet_strip + 0.115}] [expr {$n_top - $driver_w + 0.1}]
        rect m1 [expr {$xi - $nfet_strip - 0.115}] 0.30 [expr {$xi - $nfet_strip + 0.115}] [expr {$n_top - $inv_n_w + 0.1}]
        rect m1 [expr {$xp - 0.115}] [expr {$p_bottom + $pull_w - 0.1}] [expr {$xp + 0.115}] [expr {$tap + 0.1}]
        rect m1 [expr {$xi - $pfet_strip - 0.115}] [expr {$p_bottom + $inv_w - 0.1}] [expr {$xi - $pfet_strip + 0.115}] [expr {$tap + 0.1}]

        # driver drains onto the bit line track
        set n_mid [expr {$n_top - $driver_w / 2.0}]
        set p_mid [expr {$p_bottom + $pull_w / 2.0}]
        via1 $track $n_mid
        via1 $track $p_mid
        set right [expr {$xp + 2 * $finger}]
        rect m1 [expr {$right - 0.13}] [expr {$p_mid - 0.16}] [expr {$right + 0.13}] [expr {$p_mid + 0.16}]
        rect m2 [expr {$track - $half}] [expr {$p_mid - 0.16}] [expr {$right + 0.13}] [expr {$p_mid + 0.16}]
        rect via1 [expr {$right - 0.13}] [expr {$p_mid - 0.13}] [expr {$right + 0.13}] [expr {$p_mid + 0.13}]
        rect m2 [expr {$track - $half}] [expr {$n_mid - 0.16}] [expr {$track + $half}] $height

        # inverter drains joined on met2
        set drain_n [expr {$xi + $nfet_strip}]
        set drain_p [expr {$xi + $pfet_strip}]
        set inv_n_mid [expr {$n_top - $inv_n_w / 2.0}]
        set inv_p_mid [expr {$p_bottom + $inv_w / 2.0}]
        via1 $drain_n $inv_n_mid
        via1 $drain_p $inv_p_mid
        rect m2 [expr {$drain_n - 0.16}] [expr {$inv_n_mid - 0.13}] [expr {$drain_p + 0.16}] [expr {$inv_p_mid + 0.13}]
    }

    # n1 to the M3 to M6 gates
    set n1_x [expr {$inverter + 0.23}]
    rect m1 [expr {$driver_n - 0.145}] [expr {$low - 0.13}] [expr {$inverter + $shift + 0.145}] [expr {$low + 0.13}]
    gate_contact $driver_n $low
    gate_contact [expr {$inverter + $shift}] $low
    rect via1 [expr {$n1_x - 0.13}] [expr {$low - 0.13}] [expr {$n1_x + 0.13}] [expr {$low + 0.13}]

    # n2 to the M7/M8 gates
    set n2_x [expr {$inverter + $shift + 0.23}]
    set pad_b [expr {$driver_p + $shift - $finger}]
    rect m1 [expr {$pad_b - 0.145}] [expr {$high - 0.13}] [expr {$n2_x + 0.16}] [expr {$high + 0.13}]
    gate_contact $pad_b $high
    rect via1 [expr {$n2_x - 0.13}] [expr {$high - 0.13}] [expr {$n2_x + 0.13}] [expr {$high + 0.13}]

    # d from the bottom edge
    rect m2 [expr {$d_x - $half}] 0 [expr {$d_x + $half}] [expr {$high + 0.16}]
    rect m1 [expr {$d_x - 0.16}] [expr {$high - 0.13}] [expr {$inverter + 0.145}] [expr {$high + 0.13}]
    gate_contact $inverter $high
    rect via1 [expr {$d_x - 0.13}] [expr {$high - 0.13}] [expr {$d_x + 0.13}] [expr {$high + 0.13}]

    # vss track on the rail
    rect m2 [expr {$vss_x - $half}] 0 [expr {$vss_x + $half}] $height
    via1 $vss_x 0.265

    # ports
    pin d m2 [expr {$d_x - $half}] 0 [expr {$d_x + $half}] 0.3
    pin wbl m2 [expr {$wbl_x - $half}] [expr {$height - 0.3}] [expr {$wbl_x + $half}] $height
    pin wblb m2 [expr {$wblb_x - $half}] [expr {$height - 0.3}] [expr {$wblb_x + $half}] $height
    pin vss m2 [expr {$vss_x - $half}] [expr {$height - 0.3}] [expr {$vss_x + $half}] $height
    pin vdd m1 0 [expr {$tap - 0.03}] $pitch [expr {$tap + 0.32}]

    select top cell
}

rf_wdrv
