# Control block of rf16x16, two rows of gates

namespace eval ctrl {
    # Row A sits at the bottom and row B is mirrored above it on the shared vdd rail. A column
    # holds the nfet and the pfet of one input across a short gap, which carries the gate pads and
    # the local links. Each row's metal2 tracks run between its pfets and the vdd rail.
    variable gap 0.65
    variable tracks {A 7 B 6}
    variable track_pitch 0.44
    variable jog 0.35
    variable far_jog 0.65
    variable width 0

    # output  type  columns {input nfet W L pfet W L}, a series stack listed from its rail up
    variable row_a {
        ck1     inverter  {{clk M2 0.63 0.15 M1 1.26 0.2}}
        c1      inverter  {{ck1 M10 0.42 0.8 M9 0.42 0.8}}
        c2      inverter  {{c1 M12 0.42 0.15 M11 0.42 0.2}}
        c3      inverter  {{c2 M14 0.42 0.8 M13 0.42 0.8}}
        pnb3    tail      {{c3 M61 1.68 0.15 M57 0.42 0.2}}
        c4      inverter  {{c3 M16 0.42 0.15 M15 0.42 0.2}}
        dly     inverter  {{c4 M18 0.63 0.15 M17 1.26 0.2}}
        rnb     nand      {{re_q M34 1.0 0.15 M29 0.42 0.2} {clk M33 1.0 0.15 M28 0.42 0.2}
                           {dly M32 1.0 0.15 M27 0.42 0.2} {stop_n M31 1.0 0.15 M30 0.84 0.2}}
        wl_en_r inverter  {{rnb M36 0.84 0.15 M35 1.68 0.2}}
        rclk_b  nor       {{clk M5 1.26 0.15 M3 1.0 0.2} {dly M6 0.42 0.15 M4 1.0 0.2}}
        rclk    inverter  {{rclk_b M8 1.26 0.15 M7 2.52 0.2}}
        wnb     nand      {{we_q M24 0.84 0.15 M21 0.42 0.2} {clk M23 0.84 0.15 M20 0.42 0.2}
                           {dly M22 0.84 0.15 M19 0.42 0.2}}
        wl_en_w inverter  {{wnb M26 0.84 0.15 M25 1.68 0.2}}
        pnb     precharge {{pb M63 1.68 0.15 M59 0.84 0.2} {rwlr M64 1.68 0.15 M60 0.84 0.2}
                           {re_q M62 1.68 0.15 M58 0.42 0.2}}
    }
    variable row_b {
        stop    nor       {{ck1 M39 0.42 0.15 M37 0.84 0.2} {stop_n M40 0.42 0.15 M38 0.84 0.2}}
        stop_n  nor       {{stop M44 0.42 0.15 M41 0.84 0.2} {rdone M43 1.26 0.15 M42 0.84 0.2}}
        pa      inverter  {{stop M46 0.42 0.15 M45 0.42 0.2}}
        latn    nand      {{pb M54 0.84 0.15 M52 0.84 0.2} {stop M53 0.84 0.15 M51 0.84 0.2}}
        lat_en  inverter  {{latn M56 1.0 0.15 M55 3.0 0.2}}
        pm      inverter  {{pa M48 0.42 1.0 M47 0.42 1.0}}
        pb      inverter  {{pm M50 0.42 0.5 M49 0.42 0.5}}
        pre_b   inverter  {{pnb M66 0.65 0.15 M65 3.5 0.2}}
        rpn     nand      {{vdd M70 0.42 0.15 - - -} {vdd M69 0.42 0.15 - - -}
                           {wl_en_r M68 0.42 0.15 M67 0.42 0.2}}
        rpx     inverter  {{rpn M72 0.55 0.15 M71 0.84 0.2}}
        rwn     nand      {{vdd M75 0.42 0.15 - - -} {rpx M74 0.42 0.15 M73 0.42 0.15}}
        rwlr    inverter  {{rwn M77 0.42 0.15 M76 0.84 0.2}}
    }

    # pnb3 is the c3 column of pnb, set between the c3 stage and c4 so that c3 reaches both on
    # li. The rest of pnb stands at the right end, under the replica word-line driver, because
    # every bit of wire on rwlr delays rdone.
    variable outputs {pnb3 pnb}

    # replica chain to the right end of its row
    variable pushed {B rpn}

    # The delay chain, the latch pulse and the replica word-line chain run on weak devices, so
    # their outputs stay on local interconnect and reach only the next gate.
    variable li_nets {c1 c2 c3 c4 pm rpn rpx rwn}

    # li along the gap from an output or a pad to the pads after it: c3 passes under the output
    # of pnb3 to c4, rpx passes the tied gate of rwn, and stop passes stop_n and pa
    variable lanes {
        A c3   {pnb3.0 c4.0}
        B rpx  {rpx rwn.1}
        B stop {stop_n.0 pa.0 latn.1}
    }

    # Inputs from a track that would block a lane take their contact beyond the pfet instead,
    # the mcon set this far to the side of the gate
    variable above {
        B stop_n.1 -0.3
        B latn.0    0.3
    }

    # metal2 hops along the gap
    variable hops {
        A dly  {dly rnb.2 rclk_b.1 wnb.2}
    }

    # row  net  track  pins: a gate's output (wnb), one of its inputs (wnb.2) or a block edge
    variable nets {
        A clk      0 {left ck1.0 rnb.1 rclk_b.0 wnb.1}
        A pb       0 {pnb.0}
        A pnb      0 {pnb}
        A we_q     1 {left wnb.0}
        A stop_n   2 {rnb.3}
        A wl_en_r  2 {wl_en_r right}
        A wl_en_w  3 {wl_en_w right}
        A rclk_b   4 {rclk_b right}
        A rclk     5 {rclk right}
        A re_q     6 {left rnb.0 pnb.2}
        B rdone    0 {left stop_n.1}
        B pa       0 {pa pm.0}
        B pre_b    0 {pre_b right}
        B lat_en   1 {lat_en right}
        B pnb      2 {pre_b.0}
        B pb       3 {latn.0 pb}
        B rwlr     4 {rwlr right}
        B stop_n   5 {stop.1 stop_n}
    }

    # metal3 drops between the rows: a pin lands on its own via stack, "track" on the net's track;
    # a drop between two tracks stands at the row A pin named last
    variable drops {
        ck1     ck1     stop.0  -
        pb      track   track   pnb.0
        rwlr    pnb.1   track   -
        pnb     pnb3    track   -
        pnb     track   track   pnb
        stop_n  track   track   rnb.3
        wl_en_r track   rpn.2   -
    }

    variable columns [dict create]
    variable gates [dict create]
    variable rows [dict create]
    variable modes [dict create]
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
# diffusion, so the cell origin goes straight onto the place. The kit's source contacts are
# the right strip, so a drain that stays on li drops them.
proc ctrl::device {model name x y w l right_metal} {
    set params [sky130::${model}_defaults]
    foreach {key value} [list w $w l $l guard 0 topc 0 botc 0 viasrc [expr {$right_metal ? 100 : 0}]] {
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

proc ctrl::net_of {gate} {
    variable outputs
    if {[dict exists $outputs $gate]} {
        return [dict get $outputs $gate]
    }
    return $gate
}

proc ctrl::is_li {gate} {
    variable li_nets
    expr {[net_of $gate] in $li_nets}
}

proc ctrl::draw_column {key} {
    set x [column $key x]
    set yn [level yn]
    set yp [level yp]
    set right_metal [expr {![column $key li_out]}]
    device sky130_fd_pr__nfet_01v8 [column $key n] $x [expr {$yn - [column $key wn] / 2.0}] \
        [column $key wn] [column $key ln] $right_metal
    if {[column $key p] ne "-"} {
        device sky130_fd_pr__pfet_01v8 [column $key p] $x [expr {$yp + [column $key wp] / 2.0}] \
            [column $key wp] [column $key lp] $right_metal
    }
}

# Gate contact in the gap, at px. A pad that other wires reach carries an mcon at mx, joined
# to the contact on li.
proc ctrl::gate_pad {key} {
    set x [column $key x]
    set ln [column $key ln]
    set px [column $key px]
    set mx [column $key mx]
    set yn [level yn]
    set ym [level ym]

    # Inputs tied high take their contact where a pfet would stand, off the gap, so that
    # lanes pass them.
    if {[column $key mode] eq "vdd"} {
        set yt [expr {[level yp] + 0.2}]
        rect poly [expr {$x - $ln / 2.0}] $yn [expr {$x + $ln / 2.0}] $yt
        rect poly [expr {$x - 0.165}] [expr {$yt - 0.165}] [expr {$x + 0.165}] [expr {$yt + 0.165}]
        rect pc [expr {$x - 0.085}] [expr {$yt - 0.085}] [expr {$x + 0.085}] [expr {$yt + 0.085}]
        rect locali [expr {$x - 0.165}] [expr {$yt - 0.085}] [expr {$x + 0.165}] [expr {$yt + 0.085}]
        rect mcon [expr {$x - 0.085}] [expr {$yt - 0.085}] [expr {$x + 0.085}] [expr {$yt + 0.085}]
        rect metal1 [expr {$x - 0.13}] [expr {$yt - 0.16}] [expr {$x + 0.13}] [expr {[level yv] - 0.15}]
        return
    }

    # contact beyond the pfet, the gate carried across the gap on its own
    if {[column $key mode] eq "above"} {
        set lp [column $key lp]
        set yp [level yp]
        set ya [column $key my]
        rect poly [expr {$x - $ln / 2.0}] $yn [expr {$x + $ln / 2.0}] [expr {$yn + 0.3}]
        rect poly [expr {$x - $lp / 2.0}] [expr {$yn + 0.3}] [expr {$x + $lp / 2.0}] [expr {$yp - 0.06}]
        rect poly [expr {$x - $lp / 2.0}] [expr {$yp + [column $key wp] - 0.06}] [expr {$x + $lp / 2.0}] $ya
        rect poly [expr {$x - 0.165}] [expr {$ya - 0.165}] [expr {$x + 0.165}] [expr {$ya + 0.165}]
        rect pc [expr {$x - 0.085}] [expr {$ya - 0.085}] [expr {$x + 0.085}] [expr {$ya + 0.085}]
        rect locali [expr {min($x - 0.165, $mx - 0.085)}] [expr {$ya - 0.085}] \
            [expr {max($x + 0.165, $mx + 0.085)}] [expr {$ya + 0.085}]
        rect mcon [expr {$mx - 0.085}] [expr {$ya - 0.085}] [expr {$mx + 0.085}] [expr {$ya + 0.085}]
        rect metal1 [expr {$mx - 0.13}] [expr {$ya - 0.16}] [expr {$mx + 0.13}] [expr {$ya + 0.16}]
        return
    }

    # poly pad and contact
    if {$ln < 0.33} {
        rect poly [expr {$px - 0.165}] [expr {$yn + 0.115}] [expr {$px + 0.165}] [expr {$yn + 0.445}]
        rect poly [expr {$x - $ln / 2.0}] $yn [expr {$x + $ln / 2.0}] [expr {$yn + 0.445}]
    } else {
        rect poly [expr {$x - $ln / 2.0}] $yn [expr {$x + $ln / 2.0}] [expr {$yn + 0.445}]
    }
    rect pc [expr {$px - 0.085}] [expr {$yn + 0.195}] [expr {$px + 0.085}] [expr {$yn + 0.365}]
    set li0 [expr {$px - 0.165}]
    set li1 [expr {$px + 0.165}]
    if {$mx ne ""} {
        set li0 [expr {min($li0, $mx - 0.085)}]
        set li1 [expr {max($li1, $mx + 0.085)}]
        rect mcon [expr {$mx - 0.085}] [expr {$ym - 0.085}] [expr {$mx + 0.085}] [expr {$ym + 0.085}]
        rect metal1 [expr {$mx - 0.13}] [expr {$ym - 0.16}] [expr {$mx + 0.13}] [expr {$ym + 0.16}]
    }
    rect locali $li0 [expr {$yn + 0.195}] $li1 [expr {$yn + 0.43}]

    # gate across the gap to the pfet
    if {[column $key p] ne "-"} {
        set lp [column $key lp]
        rect poly [expr {$x - $lp / 2.0}] [expr {$yn + 0.3}] [expr {$x + $lp / 2.0}] [expr {[level yp] - 0.06}]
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

# series node between neighbouring columns, on li over the full height they share
proc ctrl::bridge {band left right} {
    set width [expr {min([column $left w$band], [column $right w$band])}]
    if {$band eq "n"} {
        set y0 [expr {[level yn] - $width}]
        set y1 [level yn]
    } else {
        set y0 [level yp]
        set y1 [expr {[level yp] + $width}]
    }
    rect locali [expr {[strip $left right $band] - 0.085}] $y0 [expr {[strip $right left $band] + 0.085}] $y1
}

# Strips joined on metal2 inside the band, each strip named by its column and side, by
# default 0.21 in from the gap
proc ctrl::join_strips {band strips {depth 0.21}} {
    set y [expr {$band eq "n" ? [level yn] - $depth : [level yp] + $depth}]
    set xs {}
    foreach {key side} $strips {
        lappend xs [strip $key $side $band]
        via1 [lindex $xs end] $y
    }
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.13}]
}

# parallel drains, on the right strips
proc ctrl::bar {band keys {depth 0.21}} {
    set strips {}
    foreach key $keys {
        lappend strips $key right
    }
    join_strips $band $strips $depth
}

# output: nfet and pfet drains joined straight across the gap
proc ctrl::link {key} {
    set x [column $key x]
    set lmin [expr {min([column $key ln], [column $key lp])}]
    if {[column $key li_out]} {
        rect locali [expr {$x + $lmin / 2.0 + 0.06}] [level yn] [expr {[link_x $key] + 0.085}] [level yp]
    } else {
        rect metal1 [expr {$x + $lmin / 2.0 + 0.03}] [expr {[level yn] - 0.1}] \
            [expr {[link_x $key] + 0.115}] [expr {[level yp] + 0.1}]
    }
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

# pnb: nfets c3, re_q and then pb parallel with rwlr down to vss; pfets c3 and re_q parallel
# with the series pair pb, rwlr. The c3 column stands well apart, so the source node pn1 runs
# to it on metal2 below every small nfet, and the pfet drains join it through row B.
proc ctrl::precharge {gate} {
    lassign [gate_keys $gate] pb rwlr re_q
    rail_stub $pb left n
    rail_stub $rwlr left n
    bar n [list $pb $rwlr]
    bridge n $rwlr $re_q
    join_strips n [list $re_q right pnb3.0 left] 1.5

    rail_stub $pb left p
    bridge p $pb $rwlr
    rail_stub $re_q left p
    bar p [list $rwlr $re_q]
}

proc ctrl::tail {gate} {
    rail_stub $gate.0 left p
    link $gate.0
}

# How each input is reached: a bar from the gate just before it, a lane, a hop, a drop, its
# track, or vdd
proc ctrl::input_modes {} {
    variable row_a
    variable row_b
    variable lanes
    variable hops
    variable drops
    variable modes
    variable li_nets
    variable above
    set special [dict create]
    foreach {row net pins} $lanes {
        foreach pin [lrange $pins 1 end] {
            dict set special $row $pin lane
        }
    }
    foreach {row pin side} $above {
        dict set special $row $pin above
    }
    foreach {row net pins} $hops {
        foreach pin $pins {
            dict set special $row $pin hop
        }
    }
    foreach {net end_a end_b at} $drops {
        dict set special A $end_a drop
        dict set special B $end_b drop
    }
    foreach {row table} [list A $row_a B $row_b] {
        set previous {}
        foreach {output type entries} $table {
            set i 0
            foreach entry $entries {
                set input [lindex $entry 0]
                set pin $output.$i
                if {$input eq "vdd"} {
                    set mode vdd
                } elseif {$i == 0 && $previous ne "" && $input eq [net_of $previous]} {
                    set mode [expr {$input in $li_nets ? "li_bar" : "bar"}]
                } elseif {[dict exists $special $row $pin]} {
                    set mode [dict get $special $row $pin]
                } else {
                    set mode track
                }
                dict set modes $row $pin $mode
                incr i
            }
            set previous $output
        }
    }
}

# Columns at the closest pitch that keeps the diffusions 0.27 apart and a gate pad's via 0.14
# from the drain via of the column before. An input from a track climbs beside its pfet, so
# its column stands further off.
proc ctrl::place_row {row table start} {
    use_row $row
    variable columns
    variable gates
    variable modes
    variable above
    variable jog
    variable far_jog
    set x $start
    set last_l {}
    foreach {output type entries} $table {
        set i 0
        set count [llength $entries]
        foreach entry $entries {
            lassign $entry input n wn ln p wp lp
            set mode [dict get $modes $row $output.$i]
            set lmax [expr {$p eq "-" ? $ln : max($ln, $lp)}]
            set short [expr {$lmax < 0.5}]
            if {$last_l ne ""} {
                set x [expr {$x + $last_l / 2.0 + $lmax / 2.0 + 0.9}]
                if {$mode eq "track" && $short} {
                    set x [expr {max($x, $previous_x + 1.2 + $last_l / 2.0)}]
                }
            }
            if {$p eq "-"} {
                set lp $ln
            }
            set li_out [expr {$i == $count - 1 && [is_li $output]}]
            set px [expr {$li_out && $short ? $x + min($ln, $lp) / 2.0 - 0.28 : $x}]
            if {$mode in {li_bar lane}} {
                set mx {}
            } elseif {$mode eq "above"} {
                foreach {above_row pin side} $above {
                    if {$above_row eq $row && $pin eq "$output.$i"} {
                        set mx [expr {$x + $side}]
                    }
                }
            } elseif {$mode eq "vdd" || !$short} {
                set mx $x
            } else {
                set mx [expr {$x - ($mode eq "track" ? $far_jog : $jog)}]
            }
            set my [expr {$mode eq "above" ? [level yp] + $wp + 0.33 : [level ym]}]
            dict set columns $output.$i [dict create x $x input $input mode $mode my $my \
                n $n wn $wn ln $ln p $p wp $wp lp $lp lmax $lmax px $px mx $mx li_out $li_out]
            set last_l $lmax
            set previous_x $x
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

        # an input driven by the gate just before it takes a bar at pad height
        set key $output.0
        switch -- [column $key mode] {
            bar {
                set from [link_x [lindex [gate_keys $previous] end]]
                set ym [level ym]
                rect metal1 [expr {$from - 0.13}] [expr {$ym - 0.16}] \
                    [expr {[column $key mx] + 0.13}] [expr {$ym + 0.16}]
            }
            li_bar {
                set from [link_x [lindex [gate_keys $previous] end]]
                set yn [level yn]
                rect locali [expr {$from - 0.085}] [expr {$yn + 0.195}] [column $key px] [expr {$yn + 0.43}]
            }
        }
        set previous $output
    }
}

proc ctrl::track_y {k} {
    variable track_pitch
    expr {[level yt] + $k * $track_pitch}
}

# x of a pin, a gate's input pad (wnb.2) or its output (wnb)
proc ctrl::pin_x {pin} {
    if {[string match *.* $pin]} {
        return [column $pin mx]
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

        # vdd rail, well tap and the well down to the gap
        rect metal1 0 [expr {$yv - 0.3}] $width [expr {$yv + 0.3}]
        rect nsd 0.28 [expr {$yv - 0.085}] [expr {$width - 0.28}] [expr {$yv + 0.085}]
        rect locali 0.32 [expr {$yv - 0.085}] [expr {$width - 0.32}] [expr {$yv + 0.085}]
        rect nsc 0.4 [expr {$yv - 0.085}] [expr {$width - 0.4}] [expr {$yv + 0.085}]
        rect mcon 0.4 [expr {$yv - 0.085}] [expr {$width - 0.4}] [expr {$yv + 0.085}]
        rect nwell 0 [expr {[level yp] - 0.31}] $width [expr {$yv + 0.6}]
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
    variable lanes
    variable hops
    variable drops
    variable width
    variable gap
    variable jog
    variable far_jog
    variable tracks
    variable track_pitch
    variable pushed
    variable columns

    cellname create rf_ctrl
    load rf_ctrl

    # rows: vss rail at 0, nfets up to yn, gate pads at ym, pfets from yp, tracks from yt, vdd at yv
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
        # diffusions 0.45 off the rail centres clear the taps, and the vdd rail clears the
        # vias of the last track
        set yn [expr {0.45 + $wn}]
        set yp [expr {$yn + $gap}]
        set yt [expr {$yp + $wp + 0.35}]
        dict set rows $row [dict create yn $yn ym [expr {$yn + 0.33}] yp $yp yt $yt \
            yv [expr {$yt + ([dict get $tracks $row] - 1) * $track_pitch + 0.6}]]
    }
    dict set rows A base 0.3
    dict set rows A sign 1
    dict set rows B base [expr {0.3 + [dict get $rows A yv] + [dict get $rows B yv]}]
    dict set rows B sign -1

    # Row B starts so that its stop.0 pad lies right above the ck1 output of row A
    input_modes
    set end_a [place_row A $row_a [expr {$far_jog + 0.3}]]
    set end_b [place_row B $row_b [expr {[link_x ck1.0] + $jog}]]

    # gates pushed to the right end of their row
    foreach {row gate} $pushed {
        set shift [expr {max($end_a, $end_b) - ($row eq "A" ? $end_a : $end_b)}]
        set table [expr {$row eq "A" ? $row_a : $row_b}]
        set moving 0
        foreach {output type entries} $table {
            if {$output eq $gate} {
                set moving 1
            }
            if {$moving} {
                foreach key [gate_keys $output] {
                    dict set columns $key x [expr {[column $key x] + $shift}]
                    foreach field {px mx} {
                        if {[column $key $field] ne ""} {
                            dict set columns $key $field [expr {[column $key $field] + $shift}]
                        }
                    }
                }
            }
        }
    }

    set width [expr {ceil((max($end_a, $end_b) + 0.35) / 0.05) * 0.05}]
    draw_row A $row_a
    draw_row B $row_b
    rails

    # li lanes
    foreach {row net pins} $lanes {
        use_row $row
        set yn [level yn]
        set from [lindex $pins 0]
        if {[string match *.* $from]} {
            set x0 [column $from px]
        } else {
            set x0 [expr {[link_x [lindex [gate_keys $from] end]] - 0.085}]
        }
        rect locali $x0 [expr {$yn + 0.195}] [column [lindex $pins end] px] [expr {$yn + 0.43}]
    }

    # metal2 hops along the gap
    foreach {row net pins} $hops {
        use_row $row
        set ym [level ym]
        set xs {}
        foreach pin $pins {
            lappend xs [pin_x $pin]
            via1 [lindex $xs end] $ym
        }
        set xs [lsort -real $xs]
        rect metal2 [lindex $xs 0] [expr {$ym - 0.07}] [lindex $xs end] [expr {$ym + 0.07}]
    }

    # metal3 drops, a landing stack on each pin end
    set drop_x [dict create]
    set placed {}
    foreach {net end_a end_b at} $drops {
        set xs {}
        foreach row {A B} end [list $end_a $end_b] {
            use_row $row
            if {$end ne "track"} {
                lappend xs [format %.3f [pin_x $end]]
            }
        }
        if {$at ne "-"} {
            use_row A
            lappend xs [format %.3f [pin_x $at]]
        }
        if {[llength [lsort -unique -real $xs]] != 1} {
            error "drop $net: its ends are not above each other ($xs)"
        }
        set x [lindex $xs 0]
        lappend placed $net $end_a $end_b $x
        foreach row {A B} end [list $end_a $end_b] {
            use_row $row
            if {$end eq "track"} {
                dict lappend drop_x $row.$net $x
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
                        rect metal1 [expr {$x - 0.07}] [column $pin my] [expr {$x + 0.07}] $y
                    } else {
                        rect metal1 [expr {$x - 0.115}] [expr {[level yp] + 0.1}] [expr {$x + 0.115}] $y
                    }
                    via1 $x $y
                }
            }
        }
        if {[dict exists $drop_x $row.$net]} {
            foreach x [dict get $drop_x $row.$net] {
                lappend xs $x
                via2 $x $y
            }
        }
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        rect metal2 [expr {$x0 > 0 ? $x0 - 0.185 : 0}] [expr {$y - 0.14}] \
            [expr {$x1 < $width ? $x1 + 0.185 : $width}] [expr {$y + 0.14}]
    }

    # drop wires between the landing or track of each end
    foreach {net end_a end_b x} $placed {
        set ys {}
        foreach row {A B} end [list $end_a $end_b] {
            use_row $row
            if {$end eq "track"} {
                lappend ys [dict get $track_of $row $net]
            } else {
                lappend ys [ry [level ym]]
            }
        }
        lassign $ys y0 y1
        paint_box metal3 [expr {$x - 0.17}] [expr {min($y0, $y1) - 0.17}] [expr {$x + 0.17}] [expr {max($y0, $y1) + 0.17}]
    }

    # vss rails of both rows strapped on metal3 at the left edge
    set strap 0.4
    foreach row {A B} {
        use_row $row
        via1 $strap 0
        via2 $strap 0
    }
    paint_box metal3 [expr {$strap - 0.17}] 0.13 [expr {$strap + 0.17}] [expr {[dict get $rows B base] + 0.17}]

    # ports, in the order of the schematic
    foreach {name row side} {
        clk A left  we_q A left  re_q A left  rdone B left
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
