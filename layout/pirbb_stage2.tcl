# pirbb second stage layout

proc draw_stage2 {} {
    global shared_rows

    # Set the nulling resistor and replica sizes
    # M7r is split over the four ends of the sink rows, m7r_end fingers at each.
    set m8_fingers 28
    set m8_width 5
    set m8_length 0.25
    set m8_dummies 1
    set m6r_fingers 16
    set m7r_end 2
    set bent [bent_rppd_cell 0.5 20 7]

    cellname create pirbb_stage2
    load pirbb_stage2
    set width 136.0
    set height [dict get $shared_rows height]
    set axis [expr {$width / 2.0}]

    # Draw the rails and substrate ties
    rail vss 0 0 $width 2.5
    rail vdd 0 [expr {$height - 2.5}] $width $height
    set y_rail_vss 1.25
    set y_rail_vdd [expr {$height - 1.25}]
    set y_sink_tap 8.9
    set y_well_tap 15.5
    substrate_ties 1.0 [expr {$width - 1.0}] [list $y_rail_vss $y_sink_tap $y_well_tap]

    # Finger kinds, each {drain gate source}
    set m6p {outp o1p vdd}
    set m6n {outn o1n vdd}
    set m6r {ro vb vdd}
    set m7p {outp ib_out vss}
    set m7n {outn ib_out vss}
    set m7d {ib_out ib_out vss}
    set m7r {ro ib_out vss}
    set m8p {zp vgz o1p}
    set m8n {zn vgz o1n}
    set nmos_dummy {vss vss vss}
    set pmos_dummy {vdd vdd vdd}

    # Place the sink rows, the reference finger in the middle of the lower one
    # and the replica sink at the four row ends
    set x_sink [expr {$axis - [row_length 3 [list 1 $m7r_end 15 1 15 $m7r_end 1]] / 2.0}]
    set ends [lrepeat $m7r_end $m7r]
    set fingers [interleave $m7p $m7n 15]
    set fingers [list $nmos_dummy | {*}$ends | {*}[lrange $fingers 0 14] | $m7d | \
        {*}[lrange $fingers 15 end] | {*}$ends | $nmos_dummy]
    set tracks {{outp 1.2} {ib_out 0.6 3} {vss 0} {ro -0.6 1} {ro -0.6 5} {outn -1.2}}
    set sink1 [device_row xm7a sg13_lv_nmos 4 3 $x_sink 5.6 $fingers $tracks ib_out ib_out]
    set fingers [interleave $m7n $m7p 15]
    set fingers [list $nmos_dummy | {*}$ends | {*}[lrange $fingers 0 14] | $nmos_dummy | \
        {*}[lrange $fingers 15 end] | {*}$ends | $nmos_dummy]
    set tracks {{outp 1.2} {vss 0} {ro -0.6 1} {ro -0.6 5} {outn -1.2}}
    set sink2 [device_row xm7b sg13_lv_nmos 4 3 $x_sink 12.2 $fingers $tracks ib_out ib_out]

    # Place the output rows in one well on vdd, common centroid over both rows
    set x_out [expr {$axis - [row_length 0.3 {1 60 1}] / 2.0}]
    set well_x1 [expr {$x_out - 1.63}]
    set well_x2 [expr {$width - $well_x1}]
    set cy_out1 20.45
    set cy_out2 [dict get $shared_rows output]
    set well_taps [list 17.1 [expr {($cy_out1 + $cy_out2) / 2.0}] [expr {$cy_out2 + 3.35}]]
    paint_rect nwell $well_x1 16.5 $well_x2 [expr {$cy_out2 + 3.85}]
    foreach y $well_taps {
        tap_strip n [expr {$well_x1 + 0.4}] [expr {$well_x2 - 0.4}] $y
    }
    set tracks {{vdd 1.8} {outp 0.6} {outn -0.6} {vdd -1.8}}
    set fingers [list $pmos_dummy | {*}[palindrome $m6p $m6n 30] | $pmos_dummy]
    set out1 [device_row xm6a sg13_lv_pmos 5 0.3 $x_out $cy_out1 $fingers $tracks o1p o1n]
    set fingers [list $pmos_dummy | {*}[palindrome $m6n $m6p 30] | $pmos_dummy]
    set out2 [device_row xm6b sg13_lv_pmos 5 0.3 $x_out $cy_out2 $fingers $tracks o1p o1n]

    # Place the nulling resistors right of the axis, each in its own well
    set cy_null [dict get $shared_rows null]
    set y_null_tap [expr {$cy_null - $m8_width / 2.0 - 1.3}]
    set y_well_top [expr {$cy_null + $m8_width / 2.0 + 0.31}]
    set null_length [row_length $m8_length [part_counts $m8_dummies $m8_fingers]]
    set x_null_n [expr {$axis + 36.79 - $null_length}]
    set x_null_p [expr {$x_null_n - 2.42 - $null_length}]
    set tracks {{o1p 0.9} {zp -0.9}}
    set fingers [with_dummies {o1p o1p o1p} $m8_dummies [lrepeat $m8_fingers $m8p]]
    set nullp [device_row xm8p sg13_lv_pmos $m8_width $m8_length $x_null_p $cy_null $fingers $tracks vgz]
    set tracks {{o1n 0.9} {zn -0.9}}
    set fingers [with_dummies {o1n o1n o1n} $m8_dummies [lrepeat $m8_fingers $m8n]]
    set nulln [device_row xm8n sg13_lv_pmos $m8_width $m8_length $x_null_n $cy_null $fingers $tracks vgz]
    foreach row [list $nullp $nulln] {
        device_well [expr {[dict get $row x1] - 0.31}] [expr {$y_null_tap - 0.5}] \
            [expr {[dict get $row x2] + 0.31}] $y_well_top $y_null_tap
    }

    # Place the output-stage replica in the left part of the same row
    # Its well joins the output well, and it keeps NW.b (1.8 um) from the M8p well.
    set x_copy [expr {$well_x1 + 0.31}]
    set tracks {{vdd 0.9} {ro -0.9}}
    set fingers [with_dummies $pmos_dummy 1 [lrepeat $m6r_fingers $m6r]]
    set copy [device_row xm6r sg13_lv_pmos 5 0.3 $x_copy $cy_null $fingers $tracks vb]
    set copy_x2 [expr {[dict get $copy x2] + 0.31}]
    if {$copy_x2 > $x_null_p - 0.31 - 1.8} {
        error "the M6r well comes within 1.8 um of the M8p well"
    }
    paint_rect nwell $well_x1 [expr {$cy_out2 + 3.5}] $copy_x2 $y_well_top
    tap_strip n [expr {$well_x1 + 0.4}] [expr {$copy_x2 - 0.4}] $y_null_tap

    # Place the Miller capacitors side by side about the axis
    set y_cap 44.8
    set x_cap_p [expr {$axis - 0.7 - 27.0}]
    set x_cap_n [expr {$axis + 0.7}]
    foreach {name x} [list xccp $x_cap_p xccn $x_cap_n] {
        set_box $x $y_cap $x $y_cap
        magic::gencell sg13g2::cap_cmim $name w 25.8 l 25.8 doports 0
    }

    # Place the sense and well resistors under the capacitors
    # Each sense resistor has its output end over that output's riser, so the
    # two are mirror images about the axis. The well feeds sit over their rows.
    set x_riser_p [expr {$axis - 13.76}]
    set x_riser_n [expr {$width - $x_riser_p}]
    set y_bent [expr {$y_cap + 0.05}]
    lassign [place_bent_rppd xrcmp $bent [expr {$x_riser_p - 0.25}] $y_bent] x_cmp_out x_cmp_sc y_end
    lassign [place_bent_rppd xrcmn $bent [expr {$x_riser_n - 5.01}] $y_bent] x_cmn_sc x_cmn_out
    lassign [place_bent_rppd xrwp $bent [expr {$x_null_p + 0.21}] $y_bent] x_wp_vgz x_wp_well
    lassign [place_bent_rppd xrwn $bent [expr {$x_riser_n + 1.24}] $y_bent] x_wn_vgz x_wn_well

    # Strap the sinks and the ties to vss and the reference to its pad
    set x_ref [part_x $sink1 3 1]
    strap $x_ref [list 0.5 [dict get $sink1 bottom] [track $sink1 ib_out] [dict get $sink1 top] \
        [dict get $sink2 bottom] [dict get $sink2 top]]
    foreach offset {7 18 30 42 54} {
        foreach x [list [expr {$axis - $offset}] [expr {$axis + $offset}]] {
            strap $x [list $y_rail_vss [track $sink1 vss] $y_sink_tap [track $sink2 vss] $y_well_tap]
            via_stack $x $y_rail_vss 2 4
            via_stack $x $y_sink_tap 1 4
            via_stack $x $y_well_tap 1 4
        }
    }

    # Join the drains of the sinks and the output devices
    set x_outp [list [expr {$axis - 20.0}] $x_riser_p [expr {$axis - 4.0}]]
    set x_outn [list [expr {$axis + 4.0}] $x_riser_n [expr {$axis + 20.0}]]
    set outputs [list [track $sink1 outp] [track $sink2 outp] [track $out1 outp] [track $out2 outp]]
    foreach x $x_outp {
        strap $x $outputs
    }
    set outputs [list [track $sink1 outn] [track $sink2 outn] [track $out1 outn] [track $out2 outn]]
    foreach x $x_outn {
        strap $x $outputs
    }

    # Strap the output devices, the replica and their well to vdd
    set x_supply {}
    foreach offset {7 18} {
        foreach x [list [expr {$axis - $offset}] [expr {$axis + $offset}]] {
            strap $x [list [track $out1 vdd 0] [track $out1 vdd 1] [track $out2 vdd 0] \
                [track $out2 vdd 1] $y_rail_vdd]
            via_stack $x $y_rail_vdd 2 4
            lappend x_supply $x
        }
    }
    set x_well [expr {$well_x1 + 0.6}]
    strap $x_well [concat $well_taps $y_null_tap [track $copy vdd] $y_rail_vdd]
    foreach y [concat $well_taps $y_null_tap] {
        via_stack $x_well $y 1 4
    }
    via_stack $x_well $y_rail_vdd 2 4
    set x_well [expr {$well_x2 - 0.6}]
    strap $x_well [concat $well_taps $y_rail_vdd]
    foreach y $well_taps {
        via_stack $x_well $y 1 4
    }
    via_stack $x_well $y_rail_vdd 2 4
    lappend x_supply [expr {$well_x1 + 0.6}] $x_well

    # Join the replica drains and bring ro to its pad on Metal5
    set y_ro [dict get $shared_rows ro]
    set x_ro_left [part_x $sink1 1 1]
    set x_ro_right [part_x $sink1 5 1]
    strap $x_ro_left [list [track $sink1 ro] [track $sink2 ro] [track $copy ro]]
    track_rect [expr {$x_ro_left - 0.15}] [dict get $copy x1] [track $copy ro]
    strap $x_ro_right [list [track $sink1 ro] [track $sink2 ro]]
    foreach x [list $x_ro_left $x_ro_right] {
        via_at 4 $x $y_ro
    }
    wire5 $x_ro_left [expr {$width - 0.6}] $y_ro
    via_stack [expr {$width - 0.6}] $y_ro 3 5
    edge_pad ro $width $y_ro right

    # Bring vb from its pad on Metal5 down onto the replica gates
    set y_vb [dict get $shared_rows vb]
    set crossing [concat $x_supply $x_riser_p $x_riser_n]
    set x_vb [free_x [expr {[dict get $copy x2] - 0.5}] [dict get $copy x1] $crossing 0.8]
    column $x_vb $y_vb [dict get $copy top]
    via_at 3 $x_vb [dict get $copy top]
    via_at 4 $x_vb $y_vb
    wire5 $x_vb [expr {$width - 0.6}] $y_vb
    via_stack [expr {$width - 0.6}] $y_vb 3 5
    edge_pad vb $width $y_vb right

    # Join the nulling resistors to the stage inputs and the bottom plates
    # Their straps take free places between the straps that cross their row,
    # so that the resistors can change size. A Metal5 tab keeps 1.3 um clear.
    set x_gates [expr {$x_out + 0.37}]
    strap $x_gates [list [dict get $out1 top] [dict get $out2 top]]
    strap [expr {$x_gates + 0.6}] [list [dict get $out1 bottom] [dict get $out2 bottom]]
    lappend crossing $x_cmp_sc $x_cmn_sc $x_wp_vgz $x_wp_well $x_wn_vgz $x_wn_well
    set x_zp [free_x [expr {$x_cap_p + 24.7}] [expr {$x_cap_p + 1.0}] $crossing 1.3]
    if {$x_zp < [dict get $nullp x1]} {
        track_rect [expr {$x_zp - 0.15}] [dict get $nullp x1] [track $nullp zp]
    }
    riser $x_zp [track $nullp zp] [expr {$y_cap - 0.7}]
    bottom_plate_tab $x_zp $y_cap
    set y_label [expr {[track $nullp zp] + 1.0}]
    net_label zp m4 [expr {$x_zp - 0.15}] $y_label [expr {$x_zp + 0.15}] [expr {$y_label + 1.0}]
    set x_end [expr {[dict get $out2 x2] - 0.3}]
    set x_o1p [free_x [expr {[dict get $nullp x1] + 0.3}] \
        [tcl::mathfunc::min [expr {[dict get $nullp x2] - 0.3}] $x_end] [concat $crossing $x_zp] 0.6]
    strap $x_o1p [list [dict get $out2 top] [track $nullp o1p]]
    set x_o1n [free_x [expr {[dict get $nulln x1] + 0.3}] \
        [tcl::mathfunc::min [expr {[dict get $nulln x2] - 0.3}] $x_end] \
        [concat $crossing $x_outp $x_outn $x_o1p] 0.6]
    strap $x_o1n [list [dict get $out2 bottom] [track $nulln o1n]]
    set x_zn [free_x [tcl::mathfunc::max [expr {[dict get $nulln x1] + 0.3}] [expr {$x_cap_n + 1.0}]] \
        [tcl::mathfunc::min [expr {[dict get $nulln x2] - 0.3}] [expr {$x_cap_n + 26.0}]] \
        [concat $crossing $x_o1n] 1.3]
    riser $x_zn [track $nulln zn] [expr {$y_cap - 0.7}]
    bottom_plate_tab $x_zn $y_cap
    net_label zn m4 [expr {$x_zn - 0.15}] $y_label [expr {$x_zn + 0.15}] [expr {$y_label + 1.0}]

    # Join the outputs to the top plates and their pads
    set y_outn 41.6
    set y_outp 43.1
    # Both pad tracks start at the outp riser, so that the two outputs carry the same wire load.
    foreach {net x y} [list outp $x_riser_p $y_outp outn $x_riser_n $y_outn] {
        strap $x [list [track $out2 $net] $y]
        riser $x $y [expr {$y_cap - 1.1}]
        top_plate_tab $x $y_cap
        track_rect [expr {$x_riser_p - 0.15}] $width $y
        edge_pad $net $width $y right
    }

    # Join the sense resistors to the risers and to sc
    set y_sc [dict get $shared_rows sc]
    foreach x [list $x_cmp_out $x_cmn_out] {
        via_stack $x $y_end 2 4
        column $x [expr {$y_cap - 1.1}] $y_end
    }
    foreach x [list $x_cmp_sc $x_cmn_sc] {
        end_strap $x $y_end $y_sc
    }
    track_rect [expr {$x_cmp_sc - 0.15}] $width $y_sc
    edge_pad sc $width $y_sc right

    # Feed each nulling well from vgz through its resistor
    set y_vgz [dict get $nullp top]
    foreach {x_vgz x_well} [list $x_wp_vgz $x_wp_well $x_wn_vgz $x_wn_well] {
        end_strap $x_vgz $y_end $y_vgz
        end_strap $x_well $y_end $y_null_tap
        via_stack $x_well $y_null_tap 1 3
    }

    # Draw the input and vgz pads
    track_rect [dict get $nullp x2] [dict get $nulln x1] $y_vgz
    track_rect [dict get $nulln x2] $width $y_vgz
    edge_pad vgz $width $y_vgz right
    foreach {net y} [list o1p [dict get $out1 top] o1n [dict get $out1 bottom]] {
        track_rect 0 $x_out $y
        edge_pad $net 0 $y left
    }
    port_rect ib_out m3 [expr {$x_ref - 0.5}] 0 [expr {$x_ref + 0.5}] 1.0
}
