# pirbb feedback network layout

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir pirbb_common.tcl]

# Place an upright rppd unit centred on (x, cy) and return the heights of its ends
# Each end's contact head reaches 0.43 um beyond the body.
proc rppd_unit {name cell w l x cy} {
    set x1 [expr {$x - $w / 2.0}]
    set y1 [expr {$cy - $l / 2.0 - 0.43}]
    set_box $x1 $y1 $x1 $y1
    getcell $cell
    identify $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    if {abs(($x1 + $x2) / 2.0 - $x) > 0.003 || abs(($y1 + $y2) / 2.0 - $cy) > 0.003} {
        error "$name is not centred on ($x, $cy)"
    }
    return [list [expr {$y1 + 0.19}] [expr {$y2 - 0.19}]]
}

# Give every net a track level, sharing a level where the spans stay apart
# Spans are {net x1 x2}, and level 0 lies nearest to the resistors.
proc track_levels {spans clearance} {
    set ends {}
    set levels {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set level 0
        while {$level < [llength $ends] && [lindex $ends $level] + $clearance > $x1} {
            incr level
        }
        if {$level == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $level $x2
        }
        dict set levels $net $level
    }
    return $levels
}

# Return the distance from the channel centre of a logic device to its gate contact
# A channel narrower than 0.3 um has wider contact ends, which come within
# 0.18 um of the generator's gate contact on Metal1, so the contact is moved
# out from 0.22 to 0.35 um.
proc gate_offset {w} {
    return [expr {$w / 2.0 + ($w < 0.3 ? 0.35 : 0.22)}]
}

# Place a one-finger logic device with its channel centred on (cx, cy) and return
# the offset of its source and drain contacts from cx
# The gate contact faces the other row, on top of an NMOS and below a PMOS.
# Source and drain get no Metal2 from the generator, whose strips on a short
# narrow device come within 0.21 um of the gate pad.
proc logic_device {name device w l cx cy} {
    set pmos [string match *pmos $device]
    set_box $cx $cy $cx $cy
    magic::gencell sg13g2::$device $name w $w l $l nf 1 m 1 guard 0 conn_gates 0 gate_ring 0 doports 0 \
        topc [expr {!$pmos}] botc $pmos viasrc 0 viadrn 0 \
        gate_to_polycont [expr {[gate_offset $w] - $w / 2.0}]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {$pmos} {
        set y_channel [expr {$y2 - 0.31 - max($w, 0.3) / 2.0}]
        set margin 0.31
    } else {
        set y_channel [expr {$y1 + 0.18 + $w / 2.0}]
        set margin 0.0
    }
    move to [snap [expr {$x1 + $cx - ($x1 + $x2) / 2.0}]]um [snap [expr {$y1 + $cy - $y_channel}]]um
    select clear
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    if {abs(($x1 + $x2) / 2.0 - $cx) > 0.003} {
        error "$name is not centred on $cx"
    }
    return [expr {($x2 - $x1) / 2.0 - $margin - 0.15}]
}

# Run a Metal1 ear from a contact out to a strap and stack vias to Metal4 at its end
# The ear is no taller than the contact strip of a 0.15 um channel, so that it
# keeps the generator's space to the gate contact.
proc ear {x_contact x_strap y} {
    paint_rect m1 [expr {min($x_contact, $x_strap) - 0.15}] [expr {$y - 0.105}] \
        [expr {max($x_contact, $x_strap) + 0.15}] [expr {$y + 0.105}]
    via_stack $x_strap $y 1 4
}

# Join the Metal1 gate contacts of every part of a switch row above and below it
# The generator leaves 0.08 um between the contacts of neighbouring 0.13 um
# fingers, under the 0.18 um that Metal1 needs, so each part's contacts become
# one bar. A part must therefore have one gate net.
proc gate_bars {row l} {
    set pitch [expr {$l + 0.38}]
    foreach contacts [dict get $row parts] {
        if {[llength $contacts] < 3} {
            continue
        }
        set x1 [expr {[lindex $contacts 0] + $pitch / 2.0 - 0.215}]
        set x2 [expr {[lindex $contacts end] - $pitch / 2.0 + 0.215}]
        foreach y [list [dict get $row y_top] [dict get $row y_bottom]] {
            paint_rect m1 $x1 [expr {$y - 0.105}] $x2 [expr {$y + 0.105}]
        }
    }
}

# Name a resistor node on one side
# i is the node between Rin and Sin, in the input pin, out the output pin, f4
# and f8 the taps, and the other f nodes lie inside the string.
proc resistor_net {node side} {
    switch -- $node {
        in {return in$side}
        i {return i$side}
        out {return out$side}
        f4 - f8 {return $node$side}
    }
    return "f${side}[string range $node 1 end]"
}

proc draw_fbnet {} {
    puts "pirbb_fbnet: drawing"

    # Set the buffer and driver sizes, {width length} in um
    set sizes [dict create \
        xi1n {0.5 0.5} xi1p {0.5 0.5} \
        xi2n {0.5 0.13} xi2p {1.0 0.13} \
        xd4n {1.0 0.13} xd4p {0.15 2.0} \
        xd8n {1.0 0.13} xd8p {0.15 2.0}]

    # Set the resistor and switch geometry
    # The feedback units are longer than Rin by the stretch that centres the gain.
    set unit_w 2.8
    set unit_l_in 10.5
    set unit_l_fb 10.68
    set unit_pitch [expr {$unit_w + 1.0}]
    set finger_w 4.0
    set finger_l 0.13
    set row_gap 1.6
    set well_gap 2.4
    set margin 1.24
    set level_pitch 0.6
    set unit_in [magic::gencell_makecell sg13g2::rppd w $unit_w l $unit_l_in m 1 nx 1 guard 0 bar 0 doports 0]
    set unit_fb [magic::gencell_makecell sg13g2::rppd w $unit_w l $unit_l_fb m 1 nx 1 guard 0 bar 0 doports 0]

    # Interleave the resistor units, p and n side by side in each pair of slots
    # Rin takes the middle pair, the first four Rf units the pairs around it and
    # the last four the outer pairs, so that both settings share Rin's centroid.
    # Each unit is {name side bottom top}, and the dummies sit at the row ends.
    set pairs {
        {xrf8 f7 f8} {xrf7 f7 f6} {xrf2 f1 f2} {xrf1 f1 out} {xrin in i}
        {xrf3 f3 f2} {xrf4 f3 f4} {xrf5 f5 f4} {xrf6 f5 f6}
    }
    set unit_count [expr {2 * [llength $pairs] + 2}]
    set row_span [expr {($unit_count - 1) * $unit_pitch + $unit_w}]

    # Name the switch fingers, each {drain gate source}
    set sinp {sump vss ip}
    set s4p {sump g4 f4p}
    set s8p {sump g8 f8p}
    set sinn {sumn vss in}
    set s4n {sumn g4 f4n}
    set s8n {sumn g8 f8n}

    # Lay out the switch rows along x, mirrored about the axis
    # Each side has Sin on the outside and S4 with S8 in its middle next to the axis.
    set sin_length [row_length $finger_l {1 32 1}]
    set gain_length [row_length $finger_l {1 4 4 4 1}]
    set half [expr {$well_gap / 2.0 + 0.31 + $gain_length + $row_gap + $sin_length + 0.31 + $margin}]
    set width [snap [tcl::mathfunc::max [expr {2.0 * $half}] [expr {$row_span + 3.2}]]]
    set axis [expr {$width / 2.0}]
    set x_gain_p [expr {$axis - $well_gap / 2.0 - 0.31 - $gain_length}]
    set x_sin_p [expr {$x_gain_p - $row_gap - $sin_length}]
    set x_gain_n [expr {$axis + $well_gap / 2.0 + 0.31}]
    set x_sin_n [expr {$x_gain_n + $gain_length + $row_gap}]
    set x_vss_left 0.8
    set x_vss_right [expr {$width - 0.8}]
    set x_g4 [expr {$axis - 0.3}]
    set x_g8 [expr {$axis + 0.3}]

    # Pick the risers into the switch rows and the well straps
    set taken [list $x_vss_left $x_vss_right $x_g4 $x_g8]
    set risers {}
    foreach {net start stop} [list \
            ip [expr {$x_sin_p + $sin_length - 0.5}] $x_sin_p \
            f8p [expr {$x_gain_p + 0.5}] [expr {$x_gain_p + $gain_length}] \
            f4p [expr {$x_gain_p + $gain_length - 0.5}] $x_gain_p \
            in [expr {$x_sin_n + 0.5}] [expr {$x_sin_n + $sin_length}] \
            f8n [expr {$x_gain_n + 0.5}] [expr {$x_gain_n + $gain_length}] \
            f4n [expr {$x_gain_n + $gain_length - 0.5}] $x_gain_n] {
        set x [free_x $start $stop $taken 0.8]
        dict set risers $net $x
        lappend taken $x
    }
    set well_straps {p {} n {}}
    foreach {side x_sin x_gain} [list p $x_sin_p $x_gain_p n $x_sin_n $x_gain_n] {
        foreach start [list [expr {$x_sin + 2.0}] [expr {$x_sin + $sin_length / 2.0}] \
                [expr {$x_gain + $gain_length / 2.0}]] {
            set x [free_x $start [expr {$start + 3.0}] $taken 0.8]
            dict lappend well_straps $side $x
            lappend taken $x
        }
    }

    set units [list {xdummy_left {} vss vss}]
    foreach pair $pairs {
        lassign $pair name bottom top
        foreach side {p n} {
            lappend units [list $name$side $side [resistor_net $bottom $side] [resistor_net $top $side]]
        }
    }
    lappend units {xdummy_right {} vss vss}
    set x_first [expr {$axis - ([llength $units] - 1) * $unit_pitch / 2.0}]

    # Collect the points of every net above and below the row
    set top_points {}
    set bottom_points {}
    set index 0
    foreach entry $units {
        lassign $entry name side bottom top
        set x [expr {$x_first + $index * $unit_pitch}]
        if {$side ne {}} {
            dict lappend bottom_points $bottom $x
            dict lappend top_points $top $x
        }
        incr index
    }
    foreach net {inp inn} {
        dict lappend bottom_points $net 0.0
    }
    foreach net {outp outn} {
        dict lappend top_points $net $width
    }
    dict for {net x} $risers {
        dict lappend top_points $net $x
    }

    # Share the track levels
    foreach where {top bottom} {
        set spans {}
        dict for {net xs} [set ${where}_points] {
            lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]]
        }
        set ${where}_levels [track_levels $spans 0.4]
        set ${where}_count [expr {[tcl::mathfunc::max {*}[dict values [set ${where}_levels]]] + 1}]
    }

    # Set the heights from the bottom rail up
    set y_bottom_low 3.2
    set y_end_bottom [expr {$y_bottom_low + ($bottom_count - 1) * $level_pitch + 0.8}]
    set cy_unit [expr {$y_end_bottom + $unit_l_fb / 2.0 + 0.24}]
    set y_end_top [expr {$cy_unit + $unit_l_fb / 2.0 + 0.24}]
    set y_top_low [expr {$y_end_top + 0.8}]
    set y_well [expr {$y_top_low + ($top_count - 1) * $level_pitch + 0.8}]
    set y_well_tap [expr {$y_well + 0.4}]
    set cy_switch [expr {$y_well_tap + 3.4}]
    set y_well_top [expr {$cy_switch + $finger_w / 2.0 + 0.31}]
    set y_logic_tap [expr {$cy_switch + 3.4}]
    set y_g4 [expr {$y_logic_tap + 0.7}]
    set y_g8 [expr {$y_logic_tap + 1.3}]
    foreach kind {n p} {
        set half_$kind 0.15
        set gate_$kind 0.0
    }
    dict for {name size} $sizes {
        set kind [string index $name end]
        set w [lindex $size 0]
        set half_$kind [tcl::mathfunc::max [set half_$kind] [expr {$w / 2.0}]]
        set gate_$kind [tcl::mathfunc::max [set gate_$kind] [gate_offset $w]]
    }
    set cy_nmos [expr {$y_g8 + 0.45 + $half_n}]
    set y_gsel [expr {$cy_nmos + $gate_n + 0.45}]
    set y_b [expr {$y_gsel + 0.6}]
    set cy_pmos [expr {$y_b + 0.45 + $gate_p}]
    set height [snap [expr {$cy_pmos + $half_p + 3.7}]]
    set y_vdd [expr {$height - 1.25}]
    set y_vss 1.25

    cellname create pirbb_fbnet
    load pirbb_fbnet

    # Draw the rails and the substrate ties
    rail vss 0 0 $width 2.5
    rail vdd 0 [expr {$height - 2.5}] $width $height
    substrate_ties 1.0 [expr {$width - 1.0}] [list $y_vss]
    substrate_ties 0.6 [expr {$width - 0.6}] [list $y_logic_tap]

    # Place the resistor row
    # Rin's ends lie inside the row's end lines by half its shortfall, so its
    # Metal2 straps reach further in.
    puts "pirbb_fbnet: placing the resistors"
    set index 0
    set unit_ends {}
    foreach entry $units {
        lassign $entry name side bottom top
        set x [expr {$x_first + $index * $unit_pitch}]
        if {[string match xrin* $name]} {
            set cell $unit_in
            set inset [expr {($unit_l_fb - $unit_l_in) / 2.0}]
            set length $unit_l_in
        } else {
            set cell $unit_fb
            set inset 0.0
            set length $unit_l_fb
        }
        lassign [rppd_unit $name $cell $unit_w $length $x $cy_unit] y_low y_high
        if {abs($y_low - $y_end_bottom - $inset) > 0.003 || abs($y_end_top - $y_high - $inset) > 0.003} {
            error "the ends of $name are at $y_low and $y_high, not $inset inside $y_end_bottom and $y_end_top"
        }
        dict set unit_ends $name [list $y_low $y_high]
        incr index
    }

    # Draw the tracks above and below the row
    set track_y {}
    foreach where {top bottom} {
        dict for {net xs} [set ${where}_points] {
            set level [dict get [set ${where}_levels] $net]
            if {$where eq "top"} {
                set y [expr {$y_top_low + $level * $level_pitch}]
            } else {
                set y [expr {$y_end_bottom - 0.8 - $level * $level_pitch}]
            }
            dict set track_y $net $y
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
            track_rect [tcl::mathfunc::max $x1 0.0] [tcl::mathfunc::min $x2 $width] $y
        }
    }

    # Bring the unit ends to their tracks on Metal2
    # Both ends of a dummy go down to the vss rail.
    set index 0
    foreach entry $units {
        lassign $entry name side bottom top
        set x [expr {$x_first + $index * $unit_pitch}]
        incr index
        if {$side eq {}} {
            paint_rect m2 [expr {$x - 0.25}] 1.0 [expr {$x + 0.25}] [expr {$y_end_top + 0.185}]
            continue
        }
        lassign [dict get $unit_ends $name] y_low y_high
        set y [dict get $track_y $bottom]
        paint_rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $y_low
        via_at 2 $x $y
        set y [dict get $track_y $top]
        paint_rect m2 [expr {$x - 0.15}] $y_high [expr {$x + 0.15}] [expr {$y + 0.15}]
        via_at 2 $x $y
    }

    # Place the switch rows, each side in its own well on its summing node
    puts "pirbb_fbnet: placing the switches"
    set rows {}
    foreach {side x_sin x_gain} [list p $x_sin_p $x_gain_p n $x_sin_n $x_gain_n] {
        set sum sum$side
        set dummy [list $sum $sum $sum]
        set fingers [with_dummies $dummy 1 [lrepeat 32 [set sin$side]]]
        set tracks [list [list i$side 1.35] [list $sum 0.45] [list i$side -0.45] [list $sum -1.35]]
        dict set rows sin$side [device_row xsin$side sg13_lv_pmos $finger_w $finger_l $x_sin $cy_switch \
            $fingers $tracks vss]
        set s4 [set s4$side]
        set s8 [set s8$side]
        set fingers [with_dummies $dummy 1 [list {*}[lrepeat 4 $s4] | {*}[lrepeat 4 $s8] | {*}[lrepeat 4 $s4]]]
        set tracks [list [list f4$side 1.35] [list $sum 0.45] [list f8$side -0.45] [list $sum -1.35]]
        dict set rows gain$side [device_row xgain$side sg13_lv_pmos $finger_w $finger_l $x_gain $cy_switch \
            $fingers $tracks g4 g8]
        set x_left [tcl::mathfunc::min $x_sin $x_gain]
        set x_right [expr {[tcl::mathfunc::max $x_sin $x_gain] + ($side eq "p" ? $gain_length : $sin_length)}]
        gate_bars [dict get $rows sin$side] $finger_l
        gate_bars [dict get $rows gain$side] $finger_l
        device_well [expr {$x_left - 0.31}] $y_well [expr {$x_right + 0.31}] $y_well_top $y_well_tap
    }

    # Join each side's summing tracks and tie its well to them
    foreach side {p n} {
        set sin [dict get $rows sin$side]
        set gain [dict get $rows gain$side]
        if {$side eq "p"} {
            set left $sin
            set right $gain
        } else {
            set left $gain
            set right $sin
        }
        foreach y [dict get $sin sum$side] {
            track_rect [dict get $left x2] [dict get $right x1] $y
        }
        foreach x [dict get $well_straps $side] {
            strap $x [concat $y_well_tap [dict get $sin sum$side]]
            via_stack $x $y_well_tap 1 4
        }
    }

    # Join the gain switches' gates across the axis and bring g4 and g8 down from the channel
    set gain_p [dict get $rows gainp]
    set gain_n [dict get $rows gainn]
    foreach key {top bottom} {
        track_rect [dict get $gain_p x2] [dict get $gain_n x1] [dict get $gain_p $key]
    }
    strap $x_g4 [list [dict get $gain_p top] $y_g4]
    strap $x_g8 [list [dict get $gain_p bottom] $y_g8]

    # Carry the resistor taps up to the switches
    foreach {net row track} {ip sinp ip f8p gainp f8p f4p gainp f4p in sinn in f8n gainn f8n f4n gainn f4n} {
        strap [dict get $risers $net] [list [dict get $track_y $net] [track [dict get $rows $row] $track 0]]
    }

    # Tie the Sin gates and the logic ties to the vss rail at both edges
    foreach {x row} [list $x_vss_left sinp $x_vss_right sinn] {
        set sin [dict get $rows $row]
        track_rect [tcl::mathfunc::min [expr {$x - 0.15}] [dict get $sin x1]] \
            [tcl::mathfunc::max [expr {$x + 0.15}] [dict get $sin x2]] [dict get $sin top]
        strap $x [list $y_vss [dict get $sin top] $y_logic_tap]
        via_stack $x $y_vss 2 4
        via_stack $x $y_logic_tap 1 4
    }

    # Place the gsel buffer and the drivers in columns, NMOS below and PMOS above
    # Each column is {NMOS PMOS gate drain}, and the last column ends left of the axis.
    puts "pirbb_fbnet: placing the gsel buffer"
    set columns {{xi1n xi1p gsel a} {xi2n xi2p a b} {xd4n xd4p a g4} {xd8n xd8p b g8}}
    set reaches {}
    foreach column $columns {
        set reach 0.0
        foreach name [lrange $column 0 1] {
            lassign [dict get $sizes $name] w l
            set contact [expr {$l / 2.0 + ($w < 0.3 ? 0.22 : 0.19)}]
            set reach [tcl::mathfunc::max $reach [expr {$contact + 0.45}]]
        }
        lappend reaches $reach
    }
    set x [expr {$axis - 1.0}]
    set centres {}
    foreach reach [lreverse $reaches] {
        set centres [linsert $centres 0 [expr {$x - $reach}]]
        set x [expr {$x - 2.0 * $reach - 1.0}]
    }
    set x_logic [expr {[lindex $centres 0] - [lindex $reaches 0] - 1.0}]
    well_ties $x_logic [expr {$cy_pmos - $half_p - 0.6}] $axis [expr {$height - 0.4}] $y_vdd

    set drains {}
    foreach column $columns cx $centres reach $reaches {
        lassign $column nmos pmos gate drain
        set x_source [expr {$cx - $reach}]
        set x_drain [expr {$cx + $reach}]
        dict set drains $drain $x_drain
        lassign [dict get $sizes $nmos] w_nmos l_nmos
        lassign [dict get $sizes $pmos] w_pmos l_pmos
        set offset_n [logic_device $nmos sg13_lv_nmos $w_nmos $l_nmos $cx $cy_nmos]
        set offset_p [logic_device $pmos sg13_lv_pmos $w_pmos $l_pmos $cx $cy_pmos]
        if {[tcl::mathfunc::max $offset_n $offset_p] + 0.45 > $reach + 0.003} {
            error "the contacts of $nmos and $pmos lie beyond their column"
        }

        # Join the gates on Metal2 and the drains on Metal4
        paint_rect m2 [expr {$cx - 0.1}] [expr {$cy_nmos + [gate_offset $w_nmos]}] \
            [expr {$cx + 0.1}] [expr {$cy_pmos - [gate_offset $w_pmos]}]
        ear [expr {$cx + $offset_n}] $x_drain $cy_nmos
        ear [expr {$cx + $offset_p}] $x_drain $cy_pmos
        column $x_drain $cy_nmos $cy_pmos

        # Tie the sources to the logic tie and the vdd rail
        ear [expr {$cx - $offset_n}] $x_source $cy_nmos
        column $x_source $y_logic_tap $cy_nmos
        via_stack $x_source $y_logic_tap 1 4
        ear [expr {$cx - $offset_p}] $x_source $cy_pmos
        column $x_source $cy_pmos $y_vdd
        via_stack $x_source $y_vdd 2 4
    }

    # Wire the inputs of the columns
    # gsel and a share the lower line, b runs on the upper one.
    lassign $centres cx1 cx2 cx3 cx4
    track_rect 0.0 [expr {$cx1 + 0.15}] $y_gsel
    via_at 2 $cx1 $y_gsel
    track_rect [expr {[dict get $drains a] - 0.15}] [expr {$cx3 + 0.15}] $y_gsel
    via_at 3 [dict get $drains a] $y_gsel
    via_at 2 $cx2 $y_gsel
    via_at 2 $cx3 $y_gsel
    track_rect [expr {[dict get $drains b] - 0.15}] [expr {$cx4 + 0.15}] $y_b
    via_at 3 [dict get $drains b] $y_b
    via_at 2 $cx4 $y_b

    # Bring the driver outputs to the channel over the logic tie
    foreach {net y x_down} [list g4 $y_g4 $x_g4 g8 $y_g8 $x_g8] {
        set x_drain [dict get $drains $net]
        column $x_drain $y $cy_nmos
        via_at 3 $x_drain $y
        track_rect [expr {$x_drain - 0.15}] [expr {$x_down + 0.15}] $y
    }

    # Label the ports at the cell edges
    foreach {net y x1 x2} [list \
            inp [dict get $track_y inp] 0 1.0 \
            inn [dict get $track_y inn] 0 1.0 \
            gsel $y_gsel 0 1.0 \
            outp [dict get $track_y outp] [expr {$width - 1.0}] $width \
            outn [dict get $track_y outn] [expr {$width - 1.0}] $width] {
        port_rect $net m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
    set y_sump [lindex [dict get [dict get $rows sinp] sump] 0]
    track_rect 0 [dict get [dict get $rows sinp] x1] $y_sump
    port_rect sump m3 0 [expr {$y_sump - 0.15}] 1.0 [expr {$y_sump + 0.15}]
    set y_sumn [lindex [dict get [dict get $rows sinn] sumn] 0]
    track_rect [dict get [dict get $rows sinn] x2] $width $y_sumn
    port_rect sumn m3 [expr {$width - 1.0}] [expr {$y_sumn - 0.15}] $width [expr {$y_sumn + 0.15}]
    puts "pirbb_fbnet: $width um x $height um"
}

# Build the cell, and leave Magic with a failure status on any error
if {[catch {
    draw_fbnet
    write_gds pirbb_fbnet
} problem]} {
    puts stderr "pirbb_fbnet.tcl: $problem"
    exit 1
}
quit -noprompt
