# rf_bitcell: 8T register-file cell, write pair and a separate read stack

# Column pitch and met2 tracks (centres)
set cell_width 6.4
set track_width 0.28
set track_wbl 0.5
set track_vdd 1.9
set track_wblb 3.3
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

# Square contact or via of the given layer, centred on (x, y). Magic's via1 area
# holds the 0.055 metal enclosure of the 0.15 cut, so it is drawn 0.26.
proc cut {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One kit device with its gate centred on (x, y). Gate contacts and metal on the
# diffusion contacts are left off and drawn by the block, which also leaves the
# generated cell symmetric about its gate.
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

proc net_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

proc rf_bitcell {} {
    global cell_width track_width track_wbl track_vdd track_wblb track_vss track_rbl
    global stack_w stack_l

    load rf_bitcell
    box values 0 0 0 0

    # Rows
    # Every n device hangs from the same top edge yn. The write access devices sit
    # 0.19 above the word-line poly contact (licon.14). A wide read stack keeps its
    # 0.13 gate endcap 0.105 inside the cell, half the poly spacing to the cell below.
    set yn [expr {max(0.515 + 0.7, 0.235 + $stack_w)}]
    # The pfet generator's nwell reaches 0.31 past its diffusion, and ndiff keeps
    # 0.34 from nwell. Gate contacts keep 0.235 from pdiff (licon.9 + psdm.5a).
    set yp [expr {$yn + 0.65}]
    # Gate A and rwl contacts above the p row, poly pads 0.105 below the top edge
    set height [expr {$yp + 0.98}]

    # Read stack: contacts at 0.145 from the gate edge, rbl under its track
    set pitch [expr {$stack_l + 0.29}]
    set m7_x [expr {$track_rbl - $pitch / 2.0}]
    set m8_x [expr {$m7_x - $pitch}]
    set stack_vss_x [expr {$m8_x - $pitch / 2.0}]
    set stack_y [expr {$yn - $stack_w / 2.0}]
    set rs_x [expr {$m7_x - $pitch / 2.0}]

    # Devices
    # M2/M4 share their vss contact and M1/M3 their vdd contact, so the gate
    # pitch is 0.44 in the n row and 0.49 in the p row. M8 and M7 share rs.
    device sky130_fd_pr__nfet_01v8 M5 0.72 [expr {$yn - 0.35}] w 0.7 l 0.15
    device sky130_fd_pr__nfet_01v8 M2 1.72 [expr {$yn - 0.21}] w 0.42 l 0.15
    device sky130_fd_pr__nfet_01v8 M4 2.16 [expr {$yn - 0.21}] w 0.42 l 0.15
    device sky130_fd_pr__nfet_01v8 M6 3.16 [expr {$yn - 0.35}] w 0.7 l 0.15
    device sky130_fd_pr__nfet_01v8 M8 $m8_x $stack_y w $stack_w l $stack_l
    device sky130_fd_pr__nfet_01v8 M7 $m7_x $stack_y w $stack_w l $stack_l
    device sky130_fd_pr__pfet_01v8 M1 1.72 [expr {$yp + 0.21}] w 0.42 l 0.2
    device sky130_fd_pr__pfet_01v8 M3 2.21 [expr {$yp + 0.21}] w 0.42 l 0.2

    # Well and taps
    rect nwell 0.58 [expr {$yp - 0.31}] 2.78 [expr {$yp + 0.73}]
    rect nsubdiff 0.76 $yp 1.06 [expr {$yp + 0.42}]
    cut nsubdiffcont 0.91 [expr {$yp + 0.21}] 0.17
    rect locali 0.825 [expr {$yp + 0.045}] 0.995 [expr {$yp + 0.375}]
    cut viali 0.91 [expr {$yp + 0.21}] 0.17
    rect psubdiff 4.175 [expr {$yn - 0.335}] 4.425 [expr {$yn + 0.085}]
    cut psubdiffcont 4.3 [expr {$yn - 0.125}] 0.17
    rect locali 4.215 [expr {$yn - 0.29}] 4.385 [expr {$yn + 0.04}]
    cut viali 4.3 [expr {$yn - 0.125}] 0.17

    # Inverter gates
    # Gate A (M2/M1) is qb, gate B (M4/M3) is q. B jogs to the wider pfet gate.
    rect poly 1.645 [expr {$yn + 0.1}] 1.795 [expr {$yp - 0.1}]
    rect poly 2.085 [expr {$yn + 0.1}] 2.235 [expr {$yn + 0.14}]
    rect poly 2.085 [expr {$yn + 0.13}] 2.31 [expr {$yp - 0.1}]

    # Storage node q
    rect locali 0.855 [expr {$yn - 0.38}] 1.585 [expr {$yn - 0.04}]
    rect locali 1.39 [expr {$yn - 0.04}] 1.585 [expr {$yp + 0.04}]

    # Storage node qb, and its contact on gate A above the p row
    # The riser runs up beside M6 to leave room for the gate B contact.
    rect locali 2.295 [expr {$yn - 0.38}] 3.025 [expr {$yn - 0.04}]
    rect locali 2.855 [expr {$yn - 0.04}] 3.025 [expr {$yp + 0.38}]
    rect locali 2.37 [expr {$yp + 0.04}] 3.025 [expr {$yp + 0.38}]
    rect locali 2.37 [expr {$yp + 0.38}] 2.54 [expr {$yp + 0.825}]
    rect locali 1.555 [expr {$yp + 0.655}] 2.54 [expr {$yp + 0.825}]
    rect poly 1.62 [expr {$yp + 0.5}] 1.82 [expr {$yp + 0.65}]
    rect poly 1.555 [expr {$yp + 0.605}] 1.885 [expr {$yp + 0.875}]
    cut polycont 1.72 [expr {$yp + 0.74}] 0.17

    # Gate B contact, under the q strip
    rect poly 2.065 [expr {$yn + 0.11}] 2.335 [expr {$yn + 0.44}]
    cut polycont 2.2 [expr {$yn + 0.275}] 0.17
    rect locali 2.035 [expr {$yn + 0.19}] 2.365 [expr {$yn + 0.36}]
    cut viali 2.2 [expr {$yn + 0.275}] 0.17

    # q strip on met1 to gate B and on to M8
    rect poly [expr {$m8_x - 0.135}] [expr {$yn + 0.11}] [expr {$m8_x + 0.135}] [expr {$yn + 0.44}]
    cut polycont $m8_x [expr {$yn + 0.275}] 0.17
    rect locali [expr {$m8_x - 0.165}] [expr {$yn + 0.19}] [expr {$m8_x + 0.165}] [expr {$yn + 0.36}]
    cut viali $m8_x [expr {$yn + 0.275}] 0.17
    cut viali 1.485 [expr {$yn + 0.275}] 0.17
    rect metal1 1.34 [expr {$yn + 0.16}] [expr {$m8_x + 0.145}] [expr {$yn + 0.39}]

    # Write word line
    # Poly pads keep 0.105 from the cell edge, so stacked cells keep poly
    # spacing 0.21 across the boundary.
    foreach x {0.72 3.16} {
        rect poly [expr {$x - 0.075}] 0.3 [expr {$x + 0.075}] [expr {$yn - 0.8}]
        rect poly [expr {$x - 0.165}] 0.105 [expr {$x + 0.165}] 0.375
        cut polycont $x 0.24 0.17
        rect locali [expr {$x - 0.165}] 0.155 [expr {$x + 0.165}] 0.325
        cut viali $x 0.24 0.17
    }
    rect metal1 0 0.125 $cell_width 0.355

    # Read word line, with M7's gate run up past the p row
    rect poly [expr {$m7_x - $stack_l / 2.0}] [expr {$yn + 0.1}] [expr {$m7_x + $stack_l / 2.0}] [expr {$yp + 0.65}]
    rect poly [expr {$m7_x - 0.165}] [expr {$yp + 0.605}] [expr {$m7_x + 0.165}] [expr {$yp + 0.875}]
    cut polycont $m7_x [expr {$yp + 0.74}] 0.17
    rect locali [expr {$m7_x - 0.165}] [expr {$yp + 0.655}] [expr {$m7_x + 0.165}] [expr {$yp + 0.825}]
    cut viali $m7_x [expr {$yp + 0.74}] 0.17
    rect metal1 0 [expr {$yp + 0.625}] $cell_width [expr {$yp + 0.855}]

    # vss: M2/M4, ptap and M8 on one met1 strip
    cut viali 1.94 [expr {$yn - 0.125}] 0.17
    cut viali $stack_vss_x [expr {$yn - 0.125}] 0.17
    rect metal1 1.795 [expr {$yn - 0.24}] [expr {$stack_vss_x + 0.145}] [expr {$yn - 0.01}]
    # The via pad is wider than the strip for the 0.085 end enclosure (via.5a).
    rect metal1 [expr {$track_vss - 0.16}] [expr {$yn - 0.255}] [expr {$track_vss + 0.16}] [expr {$yn + 0.005}]
    cut via $track_vss [expr {$yn - 0.125}] 0.26

    # vdd: M1/M3 and the ntap
    cut viali 1.965 [expr {$yp + 0.21}] 0.17
    rect metal1 0.795 [expr {$yp + 0.05}] 2.08 [expr {$yp + 0.37}]
    cut via $track_vdd [expr {$yp + 0.21}] 0.26

    # Bit lines
    # Via pads take the low end of the access contacts, clear of the vss strip.
    foreach {contact_x track_x} [list 0.5 $track_wbl 3.38 $track_wblb] {
        cut viali $contact_x [expr {$yn - 0.555}] 0.17
        cut via $track_x [expr {$yn - 0.555}] 0.26
        rect metal1 [expr {min($contact_x - 0.115, $track_x - 0.13)}] [expr {$yn - 0.715}] \
            [expr {max($contact_x + 0.115, $track_x + 0.13)}] [expr {$yn - 0.395}]
    }
    cut viali $track_rbl [expr {$yn - 0.165}] 0.17
    cut via $track_rbl [expr {$yn - 0.165}] 0.26
    rect metal1 [expr {$track_rbl - 0.13}] [expr {$yn - 0.325}] [expr {$track_rbl + 0.13}] [expr {$yn - 0.005}]

    # met2 tracks, full height so that stacked cells join
    foreach x [list $track_wbl $track_vdd $track_wblb $track_vss $track_rbl] {
        rect metal2 [expr {$x - $track_width / 2.0}] 0 [expr {$x + $track_width / 2.0}] $height
    }

    # Ports, in the order of the schematic
    set middle [expr {$height / 2.0}]
    port_label wwl metal1 0.2 0.24
    port_label wbl metal2 $track_wbl $middle
    port_label wblb metal2 $track_wblb $middle
    port_label rwl metal1 0.2 [expr {$yp + 0.74}]
    port_label rbl metal2 $track_rbl $middle
    port_label vdd metal2 $track_vdd $middle
    port_label vss metal2 $track_vss $middle
    net_label q locali 1.485 [expr {$yn + 0.08}]
    net_label qb locali 2.94 [expr {$yn + 0.08}]
    net_label rs locali $rs_x [expr {$yn - 0.15}]

    select clear
    box values 0 0 0 0
}

rf_bitcell
