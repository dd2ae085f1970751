# Control block of rf16x16, two rows of gates

namespace eval ctrl {
    # Row A sits at the bottom and row B is mirrored above it on the shared vdd rail.
    # A column holds the nfet and the pfet of one input, their gates joined across a
    # channel of metal2 tracks.
    variable tracks 5
    variable track_pitch 0.44
    variable jog 0.35
    variable width 0

    # output  type  columns {input nfet W L pfet W L}, a series stack listed from its rail up
    variable row_a {
        ck1     inverter  {{clk M2 0.63 0.15 M1 1.26 0.2}}
        c1      inverter  {{ck1 M10 0.42 0.8 M9 0.42 0.8}}
        c2      inverter  {{c1 M12 0.42 0.15 M11 0.42 0.2}}
        c3      inverter  {{c2 M14 0.42 0.8 M13 0.42 0.8}}
        c4      inverter  {{c3 M16 0.42 0.15 M15 0.42 0.2}}
        dly     inverter  {{c4 M18 0.63 0.15 M17 1.26 0.2}}
        rclk_b  nor       {{clk M5 1.26 0.15 M3 1.0 0.2} {dly M6 0.42 0.15 M4 1.0 0.2}}
        rclk    inverter  {{rclk_b M8 1.26 0.15 M7 2.52 0.2}}
        wnb     nand      {{we_q M24 0.84 0.15 M21 0.42 0.2} {clk M23 0.84 0.15 M20 0.42 0.2}
                           {dly M22 0.84 0.15 M19 0.42 0.2}}
        wl_en_w inverter  {{wnb M26 0.84 0.15 M25 1.68 0.2}}
        rnb     nand      {{re_q M34 1.0 0.15 M29 0.42 0.2} {clk M33 1.0 0.15 M28 0.42 0.2}
                           {dly M32 1.0 0.15 M27 0.42 0.2} {stop_n M31 1.0 0.15 M30 0.84 0.2}}
        wl_en_r inverter  {{rnb M36 0.84 0.15 M35 1.68 0.2}}
    }
    variable row_b {
        stop    nor       {{ck1 M39 0.42 0.15 M37 0.84 0.2} {stop_n M40 0.42 0.15 M38 0.84 0.2}}
        stop_n  nor       {{stop M44 0.42 0.15 M41 0.84 0.2} {rdone M43 1.26 0.15 M42 0.84 0.2}}
        pa      inverter  {{stop M46 0.42 0.15 M45 0.42 0.2}}
        pm      inverter  {{pa M48 0.42 1.0 M47 0.42 1.0}}
        pb      inverter  {{pm M50 0.42 0.5 M49 0.42 0.5}}
        latn    nand      {{pb M54 0.84 0.15 M52 0.84 0.2} {stop M53 0.84 0.15 M51 0.84 0.2}}
        lat_en  inverter  {{latn M56 1.0 0.15 M55 3.0 0.2}}
        pnb     precharge {{pb M63 1.68 0.15 M59 0.84 0.2} {rwlr M64 1.68 0.15 M60 0.84 0.2}
                           {re_q M62 1.68 0.15 M58 0.42 0.2} {c3 M61 1.68 0.15 M57 0.42 0.2}}
        pre_b   inverter  {{pnb M66 0.65 0.15 M65 3.5 0.2}}
        rpn     nand      {{vdd M70 0.42 0.15 - - -} {vdd M69 0.42 0.15 - - -}
                           {wl_en_r M68 0.42 0.15 M67 0.42 0.2}}
        rpx     inverter  {{rpn M72 0.55 0.15 M71 0.84 0.2}}
        rwn     nand      {{vdd M75 0.42 0.15 - - -} {rpx M74 0.42 0.15 M73 0.42 0.15}}
        rwlr    inverter  {{rwn M77 0.42 0.15 M76 0.84 0.2}}
    }

    # row  net  track  pins: a gate's output (pnb), one of its inputs (pnb.2) or a block edge
    variable nets {
        A clk      0 {left ck1.0 rclk_b.0 wnb.1 rnb.1}
        A wl_en_r  0 {wl_en_r right}
        A we_q     1 {left wnb.0}
        A wl_en_w  1 {wl_en_w right}
        A dly      2 {dly rclk_b.1 wnb.2 rnb.2}
        A rclk_b   3 {rclk_b right}
        A rclk     4 {rclk right}
        B rdone    0 {left stop_n.1}
        B c3       0 {pnb.3}
        B pre_b    0 {pre_b right}
        B re_q     1 {left pnb.2}
        B stop_n   2 {stop.1 stop_n}
        B rpx      2 {rpx rwn.1}
        B stop     3 {stop pa.0 latn.1}
        B lat_en   3 {lat_en right}
        B pb       4 {pb pnb.0}
        B rwlr     4 {pnb.1 rwlr right}
    }

    # metal3 drops between the rows: a pin lands on its own via stack, "track" on the net's track
    variable drops {
        ck1     ck1     stop.0
        c3      c3      track
        re_q    rnb.0   track
        stop_n  rnb.3   track
        wl_en_r track   rpn.2
    }

    variable columns [dict create]
    variable gates [dict create]
    variable rows [dict create]
    variable current A
    variable base 0
    variable sign 1
}

proc ctrl::um {value} {
    format %.3fum $value
}

proc ctrl::paint_box {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# y counts from the row's vss rail towards its vdd rail
proc ctrl::ry {y} {
    variable base
    variable sign
    expr {$base + $sign * $y}
}

proc ctrl::rect {layer x0 y0 x1 y1} {
    paint_box $layer $x0 [ry $y0] $x1 [ry $y1]
}

proc ctrl::use_row {row} {
    variable rows
    variable current $row
    variable base [dict get $rows $row base]
    variable sign [dict get $rows $row sign]
}

proc ctrl::level {name} {
    variable rows
    variable current
    dict get $rows $current $name
}

# via1 on a vertical metal1 wire under a horizontal metal2 wire, row coordinates
proc ctrl::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc ctrl::via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Kit device centred on (x, y). Without gate contacts the kit centres its cell on the
# diffusion, so the cell origin goes straight onto the place.
proc ctrl::device {model name x y w l} {
    set params [sky130::${model}_defaults]
    foreach {key value} [list w $w l $l guard 0 topc 0 botc 0] {
        dict set params $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$params
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [um $x] [um [ry $y]]
    identify $name
    select clear
}

proc ctrl::column {key field} {
    variable columns
    dict get $columns $key $field
}

# strip centre of one side of a device, band n or p
proc ctrl::strip {key side band} {
    set offset [expr {[column $key l$band] / 2.0 + 0.145}]
    expr {[column $key x] + ($side eq "left" ? -$offset : $offset)}
}

proc ctrl::link_x {key} {
    expr {[column $key x] + [column $key lmax] / 2.0 + 0.145}
}

# devices of one column, n along the bottom of the channel, p along the top
proc ctrl::draw_column {key} {
    set x [column $key x]
    set yn [level yn]
    set yp [level yp]
    device sky130_fd_pr__nfet_01v8 [column $key n] $x [expr {$yn - [column $key wn] / 2.0}] \
        [column $key wn] [column $key ln]
    if {[column $key p] ne "-"} {
        device sky130_fd_pr__pfet_01v8 [column $key p] $x [expr {$yp + [column $key wp] / 2.0}] \
            [column $key wp] [column $key lp]
    }
}

# Gate contact on the nfet side of the channel. The mcon sits a jog off the gate where a
# short gate leaves no room between its drain strips, li carries the gate across.
proc ctrl::gate_pad {key} {
    set x [column $key x]
    set ln [column $key ln]
    set pad [column $key pad_x]
    set yn [level yn]
    set ym [level ym]

    # poly pad and contact
    set half [expr {max($ln, 0.33) / 2.0}]
    set pad_bottom [expr {$ln < 0.33 ? $yn + 0.115 : $yn}]
    rect poly [expr {$x - $half}] $pad_bottom [expr {$x + $half}] [expr {$yn + 0.445}]
    rect pc [expr {$x - 0.085}] [expr {$yn + 0.195}] [expr {$x + 0.085}] [expr {$yn + 0.365}]
    rect locali [expr {min($x - 0.165, $pad - 0.085)}] [expr {$yn + 0.195}] \
        [expr {max($x + 0.165, $pad + 0.085)}] [expr {$yn + 0.43}]
    rect mcon [expr {$pad - 0.085}] [expr {$ym - 0.085}] [expr {$pad + 0.085}] [expr {$ym + 0.085}]
    rect metal1 [expr {$pad - 0.13}] [expr {$ym - 0.16}] [expr {$pad + 0.13}] [expr {$ym + 0.16}]

    # gate across the channel to the pfet
    if {[column $key p] ne "-"} {
        set lp [column $key lp]
        rect poly [expr {$x - $lp / 2.0}] [expr {$yn + 0.3}] [expr {$x + $lp / 2.0}] [expr {[level yp] - 0.06}]
    }

    # inputs tied high
    if {[column $key input] eq "vdd"} {
        rect metal1 [expr {$pad - 0.13}] $ym [expr {$pad + 0.13}] [expr {[level yv] - 0.15}]
    }
}

proc ctrl::rail_stub {key side band} {
    set x [strip $key $side $band]
    if {$band eq "n"} {
        set y0 0.15
        set y1 [expr {[level yn] - [column $key wn] + 0.1}]
    } else {
        set y0 [expr {[level yp] + [column $key wp] - 0.1}]
        set y1 [expr {[level yv] - 0.15}]
    }
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

# series node between neighbouring columns, over the full height they share
proc ctrl::bridge {band left right} {
    set width [expr {min([column $left w$band], [column $right w$band])}]
    if {$band eq "n"} {
        set y0 [expr {[level yn] - $width}]
        set y1 [level yn]
    } else {
        set y0 [level yp]
        set y1 [expr {[level yp] + $width}]
    }
    rect metal1 [expr {[strip $left right $band] - 0.115}] $y0 [expr {[strip $right left $band] + 0.115}] $y1
}

# Parallel drains joined on metal2 inside the band, over the strips between them
proc ctrl::bar {band keys} {
    set y [expr {$band eq "n" ? [level yn] - 0.21 : [level yp] + 0.21}]
    set xs {}
    foreach key $keys {
        lappend xs [strip $key right $band]
        via1 [lindex $xs end] $y
    }
    rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.13}]
}

# output: nfet and pfet drains joined straight across the channel
proc ctrl::link {key} {
    set x [column $key x]
    set lmin [expr {min([column $key ln], [column $key lp])}]
    rect metal1 [expr {$x + $lmin / 2.0 + 0.03}] [expr {[level yn] - 0.1}] \
        [expr {[link_x $key] + 0.115}] [expr {[level yp] + 0.1}]
}

proc ctrl::gate_keys {gate} {
    variable gates
    set keys {}
    for {set i 0} {$i < [dict get $gates $gate count]} {incr i} {
        lappend keys $gate.$i
    }
    return $keys
}

# series nfets from vss up, parallel pfets
proc ctrl::nand {gate} {
    set keys [gate_keys $gate]
    rail_stub [lindex $keys 0] left n
    foreach left [lrange $keys 0 end-1] right [lrange $keys 1 end] {
        bridge n $left $right
    }
    set drains {}
    foreach key $keys {
        if {[column $key p] ne "-"} {
            rail_stub $key left p
            lappend drains $key
        }
    }
    if {[llength $drains] > 1} {
        bar p $drains
    }
    link [lindex $keys end]
}

proc ctrl::inverter {gate} {
    nand $gate
}

# series pfets from vdd down, parallel nfets
proc ctrl::nor {gate} {
    set keys [gate_keys $gate]
    rail_stub [lindex $keys 0] left p
    foreach left [lrange $keys 0 end-1] right [lrange $keys 1 end] {
        bridge p $left $right
    }
    foreach key $keys {
        rail_stub $key left n
    }
    bar n $keys
    link [lindex $keys end]
}

# pnb: nfets c3, re_q and then pb parallel with rwlr down to vss; pfets c3 and re_q
# parallel with the series pair pb, rwlr
proc ctrl::precharge {gate} {
    lassign [gate_keys $gate] pb rwlr re_q c3
    rail_stub $pb left n
    rail_stub $rwlr left n
    bar n [list $pb $rwlr]
    bridge n $rwlr $re_q
    bridge n $re_q $c3

    rail_stub $pb left p
    bridge p $pb $rwlr
    rail_stub $re_q left p
    rail_stub $c3 left p
    bar p [list $rwlr $re_q $c3]
    link $c3
}

# Columns at the closest pitch that keeps the diffusions 0.27 apart and a gate pad's
# via 0.14 from the drain via of the column before.
proc ctrl::place_row {table start} {
    variable columns
    variable gates
    variable jog
    set x $start
    set last_l {}
    foreach {output type entries} $table {
        set i 0
        foreach entry $entries {
            lassign $entry input n wn ln p wp lp
            set lmax [expr {$p eq "-" ? $ln : max($ln, $lp)}]
            if {$last_l ne ""} {
                set x [expr {$x + $last_l / 2.0 + $lmax / 2.0 + 0.9}]
            }
            set pad_x [expr {$p eq "-" || $ln >= 0.8 ? $x : $x - $jog}]
            if {$p eq "-"} {
                set lp $ln
            }
            dict set columns $output.$i [dict create x $x input $input \
                n $n wn $wn ln $ln p $p wp $wp lp $lp lmax $lmax pad_x $pad_x]
            set last_l $lmax
            incr i
        }
        dict set gates $output [dict create count $i]
    }
    expr {$x + $last_l / 2.0 + 0.29}
}

proc ctrl::draw_row {row table} {
    use_row $row
    set previous {}
    foreach {output type entries} $table {
        foreach key [gate_keys $output] {
            draw_column $key
            gate_pad $key
        }
        $type $output

        # an input driven by the gate just before it takes a metal1 bar at pad height
        if {[column $output.0 input] eq $previous} {
            set ym [level ym]
            rect metal1 [expr {[link_x [lindex [gate_keys $previous] end]] - 0.13}] [expr {$ym - 0.16}] \
                [expr {[column $output.0 pad_x] + 0.13}] [expr {$ym + 0.16}]
        }
        set previous $output
    }
}

proc ctrl::track_y {k} {
    variable track_pitch
    expr {[level yn] + 0.8 + $k * $track_pitch}
}

# x of a pin, a gate's input pad (pnb.2) or its output (pnb)
proc ctrl::pin_x {pin} {
    if {[string match *.* $pin]} {
        return [column $pin pad_x]
    }
    return [link_x [lindex [gate_keys $pin] end]]
}

proc ctrl::rails {} {
    variable width
    variable rows
    dict for {row geometry} $rows {
        use_row $row
        set yv [level yv]

        # vss rail and substrate tap
        rect metal1 0 -0.3 $width 0.3
        rect psd 0.28 -0.085 [expr {$width - 0.28}] 0.085
        rect locali 0.32 -0.085 [expr {$width - 0.32}] 0.085
        rect psc 0.4 -0.085 [expr {$width - 0.4}] 0.085
        rect mcon 0.4 -0.085 [expr {$width - 0.4}] 0.085

        # vdd rail, well tap and the well up to the channel
        rect metal1 0 [expr {$yv - 0.3}] $width [expr {$yv + 0.3}]
        rect nsd 0.28 [expr {$yv - 0.085}] [expr {$width - 0.28}] [expr {$yv + 0.085}]
        rect locali 0.32 [expr {$yv - 0.085}] [expr {$width - 0.32}] [expr {$yv + 0.085}]
        rect nsc 0.4 [expr {$yv - 0.085}] [expr {$width - 0.4}] [expr {$yv + 0.085}]
        rect mcon 0.4 [expr {$yv - 0.085}] [expr {$width - 0.4}] [expr {$yv + 0.085}]
        rect nwell 0 [expr {[level yp] - 0.32}] $width [expr {$yv + 0.6}]
    }
}

proc ctrl::label_port {name layer x0 y0 x1 y1 use} {
    paint_box $layer $x0 $y0 $x1 $y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
    port use $use
    port class inout
}

proc ctrl::draw {} {
    variable row_a
    variable row_b
    variable rows
    variable nets
    variable drops
    variable width
    variable jog
    variable tracks
    variable track_pitch

    cellname create rf_ctrl
    load rf_ctrl

    # rows: vss rail at 0, nfets up to yn, gate pads at ym, tracks, pfets from yp, vdd at yv
    foreach {row table} [list A $row_a B $row_b] {
        set wn 0
        set wp 0
        foreach {output type entries} $table {
            foreach entry $entries {
                lassign $entry input n column_wn ln p column_wp
                set wn [expr {max($wn, $column_wn)}]
                if {$p ne "-"} {
                    set wp [expr {max($wp, $column_wp)}]
                }
            }
        }
        # diffusions 0.45 off the rail centres clear the taps, the first track clears the
        # gate pads and the last one keeps its vias 0.14 from the pfet strips
        set yn [expr {0.45 + $wn}]
        set yp [expr {$yn + 0.8 + ($tracks - 1) * $track_pitch + 0.34}]
        dict set rows $row [dict create yn $yn ym [expr {$yn + 0.33}] yp $yp \
            yv [expr {$yp + $wp + 0.45}]]
    }
    dict set rows A base 0.3
    dict set rows A sign 1
    dict set rows B base [expr {0.3 + [dict get $rows A yv] + [dict get $rows B yv]}]
    dict set rows B sign -1

    # Row B starts so that its ck1 pad lies right above the ck1 output of row A
    set end_a [place_row $row_a 0.7]
    set end_b [place_row $row_b [expr {[link_x ck1.0] + $jog}]]
    set width [expr {ceil((max($end_a, $end_b) + 0.35) / 0.05) * 0.05}]
    draw_row A $row_a
    draw_row B $row_b
    rails

    # metal3 drops, a landing stack on each pin end
    set drop_x [dict create]
    foreach {net end_a end_b} $drops {
        set xs {}
        foreach end [list $end_a $end_b] {
            if {$end ne "track"} {
                lappend xs [pin_x $end]
            }
        }
        if {[llength [lsort -unique $xs]] != 1} {
            error "drop $net: its pins are not above each other ($xs)"
        }
        set x [lindex $xs 0]
        foreach row {A B} end [list $end_a $end_b] {
            use_row $row
            if {$end eq "track"} {
                dict set drop_x $row $net $x
            } else {
                via1 $x [level ym]
                via2 $x [level ym]
            }
        }
    }

    # tracks
    set track_of [dict create]
    foreach {row net k pins} $nets {
        use_row $row
        set y [track_y $k]
        dict set track_of $row $net [ry $y]
        set xs {}
        foreach pin $pins {
            switch -- $pin {
                left { lappend xs 0 }
                right { lappend xs $width }
                default {
                    set x [pin_x $pin]
                    lappend xs $x
                    if {[string match *.* $pin]} {
                        rect metal1 [expr {$x - 0.13}] [level ym] [expr {$x + 0.13}] $y
                    }
                    via1 $x $y
                }
            }
        }
        if {[dict exists $drop_x $row $net]} {
            set x [dict get $drop_x $row $net]
            lappend xs $x
            via2 $x $y
        }
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        rect metal2 [expr {$x0 > 0 ? $x0 - 0.185 : 0}] [expr {$y - 0.14}] \
            [expr {$x1 < $width ? $x1 + 0.185 : $width}] [expr {$y + 0.14}]
    }

    # drop wires between the landing or track of each end
    foreach {net end_a end_b} $drops {
        set ys {}
        foreach row {A B} end [list $end_a $end_b] {
            use_row $row
            if {$end eq "track"} {
                set x [dict get $drop_x $row $net]
                lappend ys [dict get $track_of $row $net]
            } else {
                set x [pin_x $end]
                lappend ys [ry [level ym]]
            }
        }
        lassign $ys y0 y1
        paint_box metal3 [expr {$x - 0.17}] [expr {min($y0, $y1) - 0.17}] [expr {$x + 0.17}] [expr {max($y0, $y1) + 0.17}]
    }

    # vss rails of both rows strapped on metal3 at the right edge
    set strap [expr {$width - 0.4}]
    foreach row {A B} {
        use_row $row
        via1 $strap 0
        via2 $strap 0
    }
    paint_box metal3 [expr {$strap - 0.17}] 0.13 [expr {$strap + 0.17}] [expr {[dict get $rows B base] + 0.17}]

    # ports, in the order of the schematic
    foreach {name row side} {
        clk A left  we_q A left  re_q B left  rdone B left
        rclk A right  rclk_b A right  wl_en_w A right  wl_en_r A right
        pre_b B right  lat_en B right  rwlr B right
    } {
        set y [dict get $track_of $row $name]
        set x0 [expr {$side eq "left" ? 0 : $width - 0.3}]
        label_port $name metal2 $x0 [expr {$y - 0.14}] [expr {$x0 + 0.3}] [expr {$y + 0.14}] signal
    }
    set yv [expr {0.3 + [dict get $rows A yv]}]
    label_port vdd metal1 0 [expr {$yv - 0.3}] $width [expr {$yv + 0.3}] power
    label_port vss metal1 0 0 $width 0.6 ground

    box values 0 0 0 0
    select top cell
}

ctrl::draw
