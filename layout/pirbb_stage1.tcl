# pirbb first stage layout

proc draw_stage1 {} {
    puts "pirbb_stage1: drawing"
    cellname create pirbb_stage1
    load pirbb_stage1
    set width 105.0
    set height 48.2
    set x0 2.5

    # Draw rails, ties and the load well
    rail vss 0 0 $width 2.5
    rail vdd 0 [expr {$height - 2.5}] $width $height
    set y_vss_tap 1.25
    set y_low_tap 31.1
    set y_high_tap 37.6
    substrate_ties 1.0 [expr {$width - 1.0}] [list $y_vss_tap $y_low_tap $y_high_tap]
    set y_vdd_tap [expr {$height - 1.25}]
    well_ties 1.0 38.5 [expr {$width - 1.0}] [expr {$height - 0.5}] $y_vdd_tap

    # Name the fingers, each {drain gate source}
    set xm1 {o1p inp tail}
    set xm2 {o1n inn tail}
    set xm3p {o1p pbias vdd}
    set xm3n {o1n pbias vdd}
    set xm3d {pbias pbias vdd}
    set xm4p {o1p vcmfb vdd}
    set xm4n {o1n vcmfb vdd}
    set xm5 {tail nbias vss}
    set xm5d {nref nbias vss}
    set xm5c {nbias ib_tail nref}
    set xm4b {nleg nbias vss}
    set nmos_dummy {vss vss vss}
    set pmos_dummy {vdd vdd vdd}
    set reference [list $xm5d $xm5c $xm5c $xm5d]

    # Centre the tail rows on one column
    # The reference sits on that column in the two middle rows, and M5 has as
    # many fingers above them as below and as many left of the column as right.
    # Only xm4b, whose five fingers cannot share a contact with M5 on both sides,
    # hangs off the left end of the top row.
    puts "pirbb_stage1: placing devices"
    set pitch [expr {2 + 0.38}]
    set lead [expr {0.3 + $pitch + 0.34 + 0.15}]
    set x_centre [expr {$x0 + $lead + 18 * $pitch}]
    set rows {
        t1 7.87 {{tail -0.3} {vss -0.9}} 13 {} nbias
        t2 14.37 {{nbias 0.9} {nref 0.3} {tail -0.3} {vss -0.9}} 14 nbias ib_tail
        t3 20.87 {{nbias 0.9} {nref 0.3} {tail -0.3} {vss -0.9}} 14 nbias ib_tail
        t4 27.37 {{nleg 0.3} {tail -0.3} {vss -0.9}} 18 nbias {}
    }
    set middle [list {*}[repeat $xm5 12] {*}$reference {*}[repeat $xm5 12]]
    set row_fingers(t1) [list $nmos_dummy {*}[repeat $xm5 26] $nmos_dummy]
    set row_fingers(t2) [list $nmos_dummy {*}$middle $nmos_dummy]
    set row_fingers(t3) $row_fingers(t2)
    set row_fingers(t4) [list $nmos_dummy {*}[repeat $xm4b 5] {*}[repeat $xm5 26] $nmos_dummy]
    foreach {row cy tracks column top bottom} $rows {
        set x [expr {$x_centre - $lead - $column * $pitch}]
        set $row [mos_row xtail_$row sg13_lv_nmos 5 2 $x $cy $row_fingers($row) $tracks $top $bottom]
    }
    if {abs([contact_x $t2 14] - $x_centre) > 0.003 || abs([contact_x $t4 18] - $x_centre) > 0.003} {
        error "the tail rows are not centred on x = $x_centre"
    }

    # Place the input pair with the replica on its left
    set y_pair 34.37
    set fingers [list {pbias inp nleg} {pbias inn nleg}]
    set replica [mos_row xrep sg13_lv_nmos 4 0.8 $x0 $y_pair $fingers {{pbias 1.35} {nleg -1.35}} inp inn]
    set fingers [list $nmos_dummy {*}[interleave $xm1 $xm2 25] $nmos_dummy]
    set tracks {{tail 1.5} {o1n 0.75} {vss 0} {o1p -0.75} {tail -1.5}}
    set pair [mos_row xpair sg13_lv_nmos 4 0.8 [expr {$x0 + 3.66}] $y_pair $fingers $tracks inp inn]

    # Place the loads in the well, CMFB half on the right
    set y_load 42.07
    set fingers [list $pmos_dummy {*}[interleave $xm3p $xm3n 15 $xm3d] $pmos_dummy]
    set tracks {{vdd 1.8} {o1n 0.6} {vdd 0} {o1p -0.6} {pbias -1.8}}
    set load [mos_row xload sg13_lv_pmos 5 2 [expr {$x0 + 0.5}] $y_load $fingers $tracks pbias]
    set fingers [list $pmos_dummy {*}[interleave $xm4p $xm4n 5] $pmos_dummy]
    set tracks {{o1n 0.6} {vdd 0} {o1p -0.6}}
    set cmfb [mos_row xcmfb sg13_lv_pmos 2 0.5 [expr {[dict get $load x2] + 1.5}] $y_load $fingers $tracks vcmfb]

    # Place the cascode shift resistor under the tail rows
    set y_shift 3.7
    lassign [place_rppd xrshift 0.5 49 [expr {$x0 + 0.5}] $y_shift] x_shift_left x_shift_right

    # Join the rows that lie side by side
    puts "pirbb_stage1: wiring"
    foreach y [list [dict get $pair top] [dict get $pair bottom]] {
        track_rect [dict get $replica x2] [dict get $pair x1] $y
    }
    foreach y [list [track $load o1p] [track $load o1n] [track $load vdd 1]] {
        track_rect [dict get $load x2] [dict get $cmfb x1] $y
    }

    # Strap the reference and the mirror gates
    strap $x_centre [list [dict get $t1 bottom] [track $t2 nbias] [dict get $t2 top] \
        [track $t3 nbias] [dict get $t3 top] [dict get $t4 top]]
    strap [expr {$x_centre - $pitch}] [list [track $t2 nref] [track $t3 nref]]
    via_stack $x_shift_right $y_shift 2 4
    strap $x_shift_right [list $y_shift [dict get $t2 bottom] [dict get $t3 bottom]]

    # Strap the tail to the input pair
    foreach x {24.0 32.0 40.0 57.0 65.0} {
        strap $x [list [track $t1 tail] [track $t2 tail] [track $t3 tail] [track $t4 tail] \
            [track $pair tail 0] [track $pair tail 1]]
    }

    # Strap the supplies
    foreach x {17.0 28.0 35.0 43.0 54.5 61.0 68.0} {
        strap $x [list $y_vss_tap [track $t1 vss] [track $t2 vss] [track $t3 vss] [track $t4 vss] \
            $y_low_tap [track $pair vss] $y_high_tap]
        via_stack $x $y_vss_tap 2 4
        via_stack $x $y_low_tap 1 4
        via_stack $x $y_high_tap 1 4
    }
    foreach x {8.0 14.0 28.0 31.0 44.0 48.0 57.0 62.0 70.0 78.0 91.0 96.0} {
        set heights [list [track $load vdd 1] $y_vdd_tap]
        if {$x < [dict get $load x2]} {
            lappend heights [track $load vdd 0]
        }
        strap $x $heights
        via_stack $x $y_vdd_tap 2 4
    }

    # Strap the replica leg and the load bias
    strap [contact_x $replica 0] [list [track $t4 nleg] [track $replica nleg]]
    strap [contact_x $replica 1] [list [track $replica pbias] [track $load pbias] [dict get $load top]]

    # Strap the stage outputs
    foreach x {20.5 36.5} {
        strap $x [list [track $pair o1p] [track $load o1p]]
        strap [expr {$x + 1.0}] [list [track $pair o1n] [track $load o1n]]
    }

    # Join the shift resistor's left end to the gates of the lowest row
    via_at 2 $x_shift_left $y_shift
    paint_rect m3 [expr {$x_shift_left - 0.15}] [expr {$y_shift - 0.15}] \
        [expr {$x_shift_left + 0.15}] [dict get $t1 bottom]

    # Bring the signals to pads on the cell edges
    # nbias leaves on the gate track of the lowest row, well clear of ib_tail,
    # so that a neighbouring channel can join its tail gate there.
    foreach {net y x_to} [list inp [dict get $pair top] $x0 inn [dict get $pair bottom] $x0 \
            ib_tail [dict get $t2 bottom] [dict get $t2 x1] nbias [dict get $t1 bottom] [dict get $t1 x1]] {
        track_rect 0 $x_to $y
        edge_pad $net 0 $y left
    }
    foreach net {o1p o1n} {
        track_rect [dict get $pair x2] $width [track $pair $net]
        edge_pad $net $width [track $pair $net] right
    }
    set y_cmfb [dict get $cmfb top]
    track_rect [dict get $cmfb x2] $width $y_cmfb
    edge_pad vcmfb $width [expr {$y_cmfb + 0.35}] right
    puts "pirbb_stage1: [snap $width] um x [snap $height] um, nbias pad at y = [dict get $t1 bottom] um"
}
