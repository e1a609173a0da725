# pirbb replica bias layout

proc draw_rzbias {} {
    global shared_rows

    # Set the replica and amplifier sizes
    # The vgz pad lies on the gate track of M10, so m10_width must follow m8_width.
    set m11_fingers 8
    set m11_width 5
    set m11_length 0.3
    set m10_fingers 11
    set m10_width 5
    set m10_length 0.25
    set m9_fingers 20
    set m9d_fingers 5
    set m9_width 5
    set m9_length 0.3
    set mh_fingers 8
    set mbd_fingers 5
    set bent [bent_rppd_cell 0.5 20 7]

    cellname create pirbb_rzbias
    load pirbb_rzbias
    set width 57.0
    set height [dict get $shared_rows height]

    # Draw the rails and substrate ties
    rail vss 0 0 $width 2.5
    rail vdd 0 [expr {$height - 2.5}] $width $height
    set y_rail_vss 1.25
    set y_rail_vdd [expr {$height - 1.25}]
    set cy_sink [expr {3.25 + $m9_width / 2.0 + 0.37}]
    set cy_amp 5.6
    set y_sink_tap [expr {$cy_sink + $m9_width / 2.0 + 1.1}]
    substrate_ties 1.0 [expr {$width - 1.0}] [list $y_rail_vss $y_sink_tap]

    # Finger kinds, each {drain gate source}
    set m9 {vgz gs vss}
    set m9d {gs gs vss}
    set m10 {vgz vgz vb}
    set m11 {vb vb vdd}
    set mh {gs h vdd}
    set mbd {ib_rep ib_rep vss}
    set ma {da ro tail}
    set mb {h sc tail}
    set mla {da da vdd}
    set mlb {h da vdd}
    set nmos_dummy {vss vss vss}
    set pmos_dummy {vdd vdd vdd}

    # Place the stack sink and its diode in one row
    # M9d's ratio to M9 only sets the current of Mh, which the loop trims.
    set x_sink 1.5
    set fingers [list $nmos_dummy | {*}[lrepeat $m9_fingers $m9] | {*}[lrepeat $m9d_fingers $m9d] | $nmos_dummy]
    set tracks {{vss 1.5} {gs 0.5 2} {vgz -0.5 1} {vss -1.5}}
    set sink [device_row xm9 sg13_lv_nmos $m9_width $m9_length $x_sink $cy_sink $fingers $tracks gs]

    # Place the amplifier pair, its tail and the bias diode along the sink row
    # The pair's dummies sit on tail, which leaves the pair with no extra track.
    set x_pair [expr {[dict get $sink x2] + 1.9}]
    set fingers [list {tail tail tail} | $ma $mb | {tail tail tail}]
    set tracks {{da 0.6 1} {tail 0} {h -0.6 1}}
    set pair [device_row xmab sg13_lv_nmos 2 1 $x_pair $cy_amp $fingers $tracks ro sc]
    set x_tail [expr {[dict get $pair x2] + 0.66 + (0.3 + 1.38) / 2.0}]
    lassign [place_mos xmt sg13_lv_nmos 0.4 1 1 $x_tail $cy_amp] x_tail_drain x_tail_source
    set x_bias [expr {$x_tail + (0.3 + 1.38) / 2.0 + 0.66}]
    set fingers [with_dummies $nmos_dummy 1 [lrepeat $mbd_fingers $mbd]]
    set bias [device_row xmbd sg13_lv_nmos 4 1 $x_bias $cy_amp $fingers {{ib_rep 1.2} {vss 0}} ib_rep]

    # Place the copy of M6, Mh and the amplifier load level with the upper output row, in one well
    # The load sits over the pair, so that their drains line up.
    set cy_out [dict get $shared_rows output]
    set x_left 1.21
    set fingers [with_dummies $pmos_dummy 1 [lrepeat $m11_fingers $m11]]
    set out [device_row xm11 sg13_lv_pmos $m11_width $m11_length $x_left $cy_out $fingers {{vdd 1.2} {vb -1.2}} vb]
    set x_drive [expr {[dict get $out x2] + 1.4}]
    set fingers [with_dummies $pmos_dummy 1 [lrepeat $mh_fingers $mh]]
    set drive [device_row xmh sg13_lv_pmos 5 0.5 $x_drive $cy_out $fingers {{vdd 1.2} {gs -1.2}} h]
    set fingers [list $pmos_dummy | $mla $mlb | $pmos_dummy]
    set tracks {{da 0.6 1} {vdd 0} {h -0.6 1}}
    set load [device_row xmlab sg13_lv_pmos 2 1 $x_pair $cy_out $fingers $tracks da]
    set well_x2 [expr {[dict get $load x2] + 1.6}]
    set reach [expr {$m11_width / 2.0 + 0.85}]
    set well_taps [list [expr {$cy_out - $reach}] [expr {$cy_out + $reach}]]
    paint_rect nwell 0.9 [expr {$cy_out - $reach - 0.6}] $well_x2 [expr {$cy_out + $reach + 0.5}]
    foreach y $well_taps {
        tap_strip n 1.3 [expr {$well_x2 - 0.4}] $y
    }

    # Place the copy of M8 in its own well, level with the nulling resistors
    set cy_null [dict get $shared_rows null]
    set fingers [with_dummies {vb vb vb} 1 [lrepeat $m10_fingers $m10]]
    set null [device_row xm10 sg13_lv_pmos $m10_width $m10_length $x_left $cy_null $fingers \
        {{vb 0.9} {vgz -0.9}} vgz]
    set y_null_tap [expr {$cy_null - $m10_width / 2.0 - 1.3}]
    device_well 0.9 [expr {$y_null_tap - 0.5}] [expr {[dict get $null x2] + 0.31}] \
        [expr {$cy_null + $m10_width / 2.0 + 0.31}] $y_null_tap

    # Place the loop capacitors, level with the Miller capacitors
    set y_cap 44.8
    set x_cap_low 1.0
    set x_cap_high [expr {$x_cap_low + 27.0 + 1.4}]
    foreach {name x} [list xchl $x_cap_low xchh $x_cap_high] {
        set_box $x $y_cap $x $y_cap
        magic::gencell sg13g2::cap_cmim $name w 25.8 l 25.8 doports 0
    }

    # Place the well feed of M10 and the zero resistor under the capacitors
    set x_vgz 3.5
    lassign [place_bent_rppd xrw10 $bent [expr {$x_vgz - 0.25}] [expr {$y_cap + 0.05}]] _ x_w10 y_end
    set x_h [part_x $pair 1 2]
    set y_zero 46.0
    set zero_length 11
    lassign [place_rppd xrz 0.5 $zero_length [expr {$x_h - $zero_length - 0.67}] $y_zero] x_hz x_h_end
    if {abs($x_h_end - $x_h) > 0.003} {
        error "the h end of xrz is at $x_h_end, not over the pair's drain at $x_h"
    }

    # Strap the sink row, the bias diode and the ties to vss
    foreach x [list [expr {$x_sink + 5.0}] [expr {$x_sink + 12.0}]] {
        strap $x [list $y_rail_vss [track $sink vss 0] [track $sink vss 1]]
        via_stack $x $y_rail_vss 2 4
    }
    set x_bias_vss [part_x $bias 1 2]
    strap $x_bias_vss [list $y_rail_vss [track $bias vss]]
    via_stack $x_bias_vss $y_rail_vss 2 4
    set x_tie [expr {[dict get $bias x2] + 1.0}]
    strap $x_tie [list $y_rail_vss $y_sink_tap]
    via_stack $x_tie $y_rail_vss 2 4
    via_stack $x_tie $y_sink_tap 1 4

    # Tie the bottom plate of xchl to vss on a strap beside the sink row
    set x_plate [expr {[dict get $sink x2] + 0.95}]
    strap $x_plate [list $y_rail_vss $y_sink_tap]
    column $x_plate $y_sink_tap [expr {$y_cap - 0.7}]
    via_stack $x_plate $y_rail_vss 2 4
    via_stack $x_plate $y_sink_tap 1 4
    bottom_plate_tab $x_plate $y_cap

    # Tie the bottom plate of xchh to vdd through a tab into the rail
    set x_plate [expr {$x_cap_high + 13.5}]
    paint_rect m5 [expr {$x_plate - 0.5}] [expr {$y_cap + 26.5}] [expr {$x_plate + 0.5}] [expr {$y_rail_vdd + 0.21}]
    via_stack $x_plate $y_rail_vdd 2 5

    # Strap the bias diode and the tail to ib_rep and its pad
    set x_ref [part_x $bias 1 3]
    strap $x_ref [list 0.5 [track $bias ib_rep] [dict get $bias top]]
    port_rect ib_rep m3 [expr {$x_ref - 0.5}] 0 [expr {$x_ref + 0.5}] 1.0

    # Wire the tail device, whose narrow contacts take no track
    # Its contact pads are widened outwards to the minimum areas of Metal1 and
    # Metal2, and its gate pad is lengthened on Metal2 up to the bias diode's gate track.
    foreach x [list $x_tail_drain $x_tail_source] side {-1 1} {
        set x_far [expr {$x + $side * 0.45}]
        paint_rect m1 [expr {min($x_far, $x - $side * 0.15)}] [expr {$cy_amp - 0.13}] \
            [expr {max($x_far, $x - $side * 0.15)}] [expr {$cy_amp + 0.13}]
        set x_far [expr {$x + $side * 0.5}]
        paint_rect m2 [expr {min($x_far, $x - $side * 0.1)}] [expr {$cy_amp - 0.17}] \
            [expr {max($x_far, $x - $side * 0.1)}] [expr {$cy_amp + 0.17}]
        via_at 2 $x $cy_amp
    }
    track_rect [dict get $pair x2] [expr {$x_tail_drain + 0.15}] [track $pair tail]
    track_rect [expr {$x_tail_source - 0.15}] [dict get $bias x1] [track $bias vss]
    set y_gate [dict get $bias top]
    paint_rect m2 [expr {$x_tail - 0.39}] [expr {$cy_amp + 0.3}] [expr {$x_tail + 0.39}] [expr {$y_gate + 0.145}]
    via_at 2 $x_tail $y_gate
    track_rect [expr {$x_tail - 0.15}] [dict get $bias x1] $y_gate

    # Wire the replica stack
    strap $x_vgz [list [track $sink vgz] [track $null vgz] [dict get $null top] $y_end]
    via_stack $x_vgz $y_end 2 3
    set y_vb [dict get $shared_rows vb]
    set x_vb 2.3
    strap $x_vb [list [track $out vb] [dict get $out top] $y_vb [track $null vb]]
    track_rect 0 [expr {$x_vb + 0.15}] $y_vb
    edge_pad vb 0 $y_vb left
    end_strap $x_w10 $y_end $y_null_tap
    via_stack $x_w10 $y_null_tap 1 3

    # Join the sink diode to Mh
    set x_gs [part_x $sink 2 1]
    strap $x_gs [list [track $sink gs] [dict get $sink top] [track $drive gs]]

    # Wire the amplifier
    set x_da [part_x $pair 1 0]
    strap $x_da [list [track $pair da] [track $load da] [dict get $load top]]
    track_rect [dict get $drive x2] [expr {$x_h + 0.15}] [dict get $drive top]
    strap $x_h [list [track $pair h] [track $load h] [dict get $drive top] $y_zero]
    via_stack $x_h $y_zero 2 3

    # Bring ro from its pad on Metal5 to the pair's top gate track
    set y_ro [dict get $shared_rows ro]
    set x_ro [expr {[part_x $pair 0 0] + 0.69}]
    edge_pad ro 0 $y_ro left
    via_stack 0.5 $y_ro 3 5
    wire5 0.5 $x_ro $y_ro
    via_at 4 $x_ro $y_ro
    column $x_ro [dict get $pair top] $y_ro
    via_at 3 $x_ro [dict get $pair top]

    # Bring sc from its pad down to the pair's bottom gate track
    set y_sc [dict get $shared_rows sc]
    set x_sc [expr {[part_x $pair 2 0] + 0.69}]
    edge_pad sc 0 $y_sc left
    track_rect 0 [expr {$x_sc + 0.15}] $y_sc
    strap $x_sc [list $y_sc [dict get $pair bottom]]

    # Join the zero resistor to the top plates, which are bridged on TopMetal1
    top_plate_tab $x_hz $y_cap
    column $x_hz [expr {$y_cap - 1.1}] $y_zero
    via_stack $x_hz $y_zero 2 4
    paint_rect m6 [expr {$x_cap_low + 25.2}] [expr {$y_cap + 12.5}] [expr {$x_cap_high + 1.8}] [expr {$y_cap + 14.5}]

    # Strap the loads, the copies and their well to vdd
    foreach x [list 5.0 [expr {$x_drive + 5.0}] [part_x $load 1 1]] row [list $out $drive $load] {
        strap $x [list [track $row vdd] $y_rail_vdd]
        via_stack $x $y_rail_vdd 2 4
    }
    foreach x [list [expr {[dict get $out x2] + 0.7}] [expr {$well_x2 - 0.6}]] {
        strap $x [concat $well_taps $y_rail_vdd]
        foreach y $well_taps {
            via_stack $x $y 1 4
        }
        via_stack $x $y_rail_vdd 2 4
    }

    # Draw the vgz pad, which meets the one of the second stage
    set y_vgz [dict get $null top]
    track_rect 0 $x_left $y_vgz
    edge_pad vgz 0 $y_vgz left
}
