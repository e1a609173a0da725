# pirbb OTA core layout

drc off
crashbackups stop
set root [file normalize [file join [file dirname [info script]] ..]]
set gds_dir [file join $root build layout]
file mkdir $gds_dir

# Geometry in um on the 5 nm grid

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc set_box {x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

proc paint_rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# Draw one via cut of the given level centred on a point
# The kit's via procs read the box in internal units, so switch to them.
proc via_at {level x y} {
    set_box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    set saved [units]
    units internal
    sg13g2::via${level}_draw
    units {*}$saved
}

# Stack vias from one metal to another
# Every metal above the first gets a pad that meets the minimum area (0.144 um2).
proc via_stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via_at $level $x $y
        set metal [expr {$level + 1}]
        paint_rect m$metal [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    }
}

# Draw a vertical Metal4 strap with a via to Metal3 at each listed height
proc strap {x heights} {
    set low [tcl::mathfunc::min {*}$heights]
    set high [tcl::mathfunc::max {*}$heights]
    paint_rect m4 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
    foreach y $heights {
        via_at 3 $x $y
    }
}

proc track_rect {x1 x2 y} {
    paint_rect m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Paint a shape and label it as a port of the cell
# A sticky label keeps the whole shape as its pin when vias are painted over it.
proc port_rect {net layer x1 y1 x2 y2} {
    paint_rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    select area label
    setlabel sticky true
    port make
    select clear
}

# Draw a signal pad, 1 um square on Metal3, against the left or right cell edge
proc edge_pad {net x_edge y side} {
    if {$side eq "left"} {
        port_rect $net m3 $x_edge [expr {$y - 0.5}] [expr {$x_edge + 1.0}] [expr {$y + 0.5}]
    } else {
        port_rect $net m3 [expr {$x_edge - 1.0}] [expr {$y - 0.5}] $x_edge [expr {$y + 0.5}]
    }
}

# Draw a supply rail on Metal1 and Metal2
proc rail {net x1 y1 x2 y2} {
    paint_rect m1 $x1 $y1 $x2 $y2
    port_rect $net m2 $x1 $y1 $x2 $y2
    paint_rect via1 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# Draw a row of tap contacts, kind p on the substrate or n in a well
proc tap_strip {kind x1 x2 y} {
    paint_rect ${kind}sc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    paint_rect ${kind}sd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    paint_rect m1 [expr {$x1 - 0.05}] [expr {$y - 0.15}] [expr {$x2 + 0.05}] [expr {$y + 0.15}]
}

# Devices

# Place a kit MOS of nf fingers centred on (cx, cy) and return its contact positions
# A PMOS cell is wider than its diffusion by its own n-well, 0.31 um a side.
proc place_mos {name device w l nf cx cy} {
    set pitch [expr {$l + 0.38}]
    set margin [expr {[string match *pmos $device] ? 0.31 : 0.0}]
    set x1 [expr {$cx - (0.3 + $nf * $pitch) / 2.0 - $margin}]
    set y1 [expr {$cy - ($w + 0.74) / 2.0}]
    set_box $x1 $y1 $x1 $y1
    magic::gencell sg13g2::$device $name w $w l $l nf $nf m 1 \
        guard 0 conn_gates 0 gate_ring 0 doports 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    if {abs(($x1 + $x2) / 2.0 - $cx) > 0.003 || abs(($y1 + $y2) / 2.0 - $cy) > 0.003} {
        error "$name is not centred on ($cx, $cy)"
    }
    set contacts {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend contacts [expr {$cx - $nf * $pitch / 2.0 + $j * $pitch}]
    }
    return $contacts
}

# Place the kit rppd on its side, body starting at x, and return its contact positions
proc place_rppd {name w l x cy} {
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l m 1 nx 1 \
        guard 0 bar 0 doports 0]
    set_box $x [expr {$cy - $w / 2.0}] $x [expr {$cy - $w / 2.0}]
    getcell $cell 90
    identify $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    set ends [list [expr {$x1 + 0.19}] [expr {$x2 - 0.19}]]

    # Widen the kit's Metal2 end pads, which fall short of the minimum area
    foreach x_end $ends {
        paint_rect m2 [expr {$x_end - 0.21}] [expr {$cy - 0.21}] [expr {$x_end + 0.21}] [expr {$cy + 0.21}]
    }
    return $ends
}

# Order the fingers of two matched devices as A BB AA .. BB .. B
# Drains are shared in pairs, and the pairs after an optional centre pair
# mirror those before it with the devices swapped.
proc interleave {first second count {centre {}}} {
    set half {}
    for {set k 1} {$k <= ($count - 1) / 2} {incr k} {
        lappend half [expr {$k % 2}]
    }
    set pairs $half
    if {$centre ne {}} {
        lappend pairs centre
    }
    foreach k [lreverse $half] {
        lappend pairs [expr {1 - $k}]
    }
    set fingers [list $first]
    foreach pair $pairs {
        switch -- $pair {
            0 {lappend fingers $first $first}
            1 {lappend fingers $second $second}
            centre {lappend fingers $centre $centre}
        }
    }
    lappend fingers $second
    return $fingers
}

proc repeat {finger count} {
    return [lrepeat $count $finger]
}

proc is_dummy {finger} {
    lassign $finger drain gate source
    return [expr {$drain eq $gate && $gate eq $source}]
}

# Find the net of every diffusion contact of a row of fingers {drain gate source}
# Neighbouring fingers share a contact, so only the first finger has a choice.
proc row_contacts {fingers} {
    lassign [lindex $fingers 0] drain gate source
    foreach start [list [list $source $drain] [list $drain $source]] {
        set contacts $start
        foreach finger [lrange $fingers 1 end] {
            lassign $finger drain gate source
            set shared [lindex $contacts end]
            if {$shared eq $source} {
                lappend contacts $drain
            } elseif {$shared eq $drain} {
                lappend contacts $source
            } else {
                set contacts {}
                break
            }
        }
        if {$contacts ne {}} {
            return $contacts
        }
    }
    error "no order of contacts fits the fingers {$fingers}"
}

# Place and wire a row of fingers {drain gate source}, left diffusion edge at x
# Sources and drains go to Metal3 tracks, each {net offset} from the row centre,
# and gates to a track over the top or bottom gate contacts. A dummy, whose three
# nets are one, must sit at a row end. It gets its own diffusion, so that Magic
# gives it no share of a signal net's junctions, and its gate is tied to its outer
# contact on Metal2.
proc mos_row {name device w l x cy fingers tracks {top {}} {bottom {}}} {
    set pitch [expr {$l + 0.38}]
    set gap 0.34
    set parts {}
    if {[is_dummy [lindex $fingers 0]]} {
        lappend parts left [lrange $fingers 0 0]
        set fingers [lrange $fingers 1 end]
    }
    set last {}
    if {[is_dummy [lindex $fingers end]]} {
        set last [list right [lrange $fingers end end]]
        set fingers [lrange $fingers 0 end-1]
    }
    lappend parts main $fingers {*}$last

    # Place the dummies and the main device side by side
    set xs {}
    set nets {}
    set gates {}
    set edge $x
    foreach {part unit} $parts {
        set nf [llength $unit]
        set cx [expr {$edge + (0.3 + $nf * $pitch) / 2.0}]
        set suffix [expr {$part eq "main" ? "" : "_$part"}]
        set contacts [place_mos $name$suffix $device $w $l $nf $cx $cy]
        if {$part eq "main"} {
            set main $contacts
            lappend nets {*}[row_contacts $unit]
        } else {
            lappend nets [lindex $unit 0 0] [lindex $unit 0 0]
        }
        lappend xs {*}$contacts
        for {set i 0} {$i < $nf} {incr i} {
            set x_finger [expr {[lindex $contacts $i] + $pitch / 2.0}]
            switch -- $part {
                left {lappend gates [list $x_finger tie [lindex $contacts 0]]}
                right {lappend gates [list $x_finger tie [lindex $contacts end]]}
                main {lappend gates [list $x_finger [lindex $unit $i 1]]}
            }
        }
        set edge [expr {$edge + 0.3 + $nf * $pitch + $gap}]
    }
    set x_first [expr {[lindex $xs 0] - 0.15}]
    set x_last [expr {[lindex $xs end] + 0.15}]
    set row [dict create cy $cy contacts $main x1 $x_first x2 $x_last]

    # Wire sources and drains
    foreach pair $tracks {
        lassign $pair net offset
        track_rect $x_first $x_last [expr {$cy + $offset}]
        dict lappend row $net [expr {$cy + $offset}]
    }
    foreach x_contact $xs net $nets {
        set found 0
        foreach pair $tracks {
            lassign $pair track_net offset
            if {$track_net eq $net} {
                via_at 2 $x_contact [expr {$cy + $offset}]
                set found 1
            }
        }
        if {!$found} {
            error "a contact of $name is on $net, which has no track"
        }
    }

    # Wire gates
    set strip [expr {$w / 2.0 - 0.03}]
    set y_top [expr {$cy + $w / 2.0 + 0.22}]
    set y_bottom [expr {$cy - $w / 2.0 - 0.22}]
    if {$top ne {}} {
        track_rect $x_first $x_last $y_top
        dict set row top $y_top
    }
    if {$bottom ne {}} {
        track_rect $x_first $x_last $y_bottom
        dict set row bottom $y_bottom
    }
    set half_pad [expr {($l - 0.22) / 2.0}]
    foreach gate $gates {
        lassign $gate x_finger net x_outer

        # Lengthen the Metal2 gate pads of short fingers outwards to the minimum area
        if {2.0 * $half_pad * 0.29 < 0.144} {
            paint_rect m2 [expr {$x_finger - $half_pad}] [expr {$y_top - 0.145}] \
                [expr {$x_finger + $half_pad}] [expr {$y_top + 0.41}]
            paint_rect m2 [expr {$x_finger - $half_pad}] [expr {$y_bottom - 0.41}] \
                [expr {$x_finger + $half_pad}] [expr {$y_bottom + 0.145}]
        }

        if {$net eq "tie"} {
            set x_low [tcl::mathfunc::min $x_finger $x_outer]
            set x_high [tcl::mathfunc::max $x_finger $x_outer]
            paint_rect m2 [expr {$x_low - 0.1}] [expr {$cy + $strip - 0.3}] \
                [expr {$x_high + 0.1}] [expr {$y_top + 0.145}]
        } elseif {$net eq $top} {
            via_at 2 $x_finger $y_top
        } elseif {$net eq $bottom} {
            via_at 2 $x_finger $y_bottom
        } else {
            error "the gate net $net of $name has no track"
        }
    }
    return $row
}

# Return the height of the n-th track of a net in a row
proc track {row net {index 0}} {
    return [lindex [dict get $row $net] $index]
}

# Return the position of a contact of the main device of a row
proc contact_x {row j} {
    return [lindex [dict get $row contacts] $j]
}

# Ties

# Draw every substrate tie of the cell, all on vss
proc substrate_ties {x1 x2 heights} {
    foreach y $heights {
        tap_strip p $x1 $x2 $y
    }
}

# Draw the load n-well and its ties on vdd
proc well_ties {x1 y1 x2 y2 y_tap} {
    paint_rect nwell $x1 $y1 $x2 $y2
    tap_strip n [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] $y_tap
}

# First stage

proc draw_stage1 {} {
    puts "pirbb_stage1: drawing"
    cellname create pirbb_stage1
    load pirbb_stage1
    set width 71.0
    set height 34.2
    set x0 2.5

    # Draw rails, ties and the load well
    rail vss 0 0 $width 2.5
    rail vdd 0 [expr {$height - 2.5}] $width $height
    set y_vss_tap 1.25
    set y_low_tap 17.1
    set y_high_tap 23.6
    substrate_ties 1.0 [expr {$width - 1.0}] [list $y_vss_tap $y_low_tap $y_high_tap]
    set y_vdd_tap [expr {$height - 1.25}]
    well_ties 1.0 24.5 [expr {$width - 1.0}] [expr {$height - 0.5}] $y_vdd_tap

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

    # Place the tail mirror rows, reference and cascode in the middle
    puts "pirbb_stage1: placing devices"
    set tracks {{nbias 0.9} {nref 0.3} {tail -0.3} {vss -0.9}}
    set fingers [list $nmos_dummy {*}[repeat $xm5 16] {*}$reference {*}[repeat $xm5 16] $nmos_dummy]
    set t1 [mos_row xtail1 sg13_lv_nmos 2.5 1 $x0 6.62 $fingers $tracks nbias ib_tail]
    set fingers [list $nmos_dummy {*}[repeat $xm5 16] {*}$reference {*}[repeat $xm5 18] $nmos_dummy]
    set t2 [mos_row xtail2 sg13_lv_nmos 2.5 1 $x0 10.62 $fingers $tracks nbias ib_tail]
    set fingers [list $nmos_dummy {*}[repeat $xm4b 5] {*}[repeat $xm5 34] $nmos_dummy]
    set tracks {{nleg 0.3} {tail -0.3} {vss -0.9}}
    set t3 [mos_row xtail3 sg13_lv_nmos 2.5 1 $x0 14.62 $fingers $tracks nbias]

    # Place the input pair with the replica on its left
    set y_pair 20.37
    set fingers [list {pbias inp nleg} {pbias inn nleg}]
    set replica [mos_row xrep sg13_lv_nmos 4 0.8 $x0 $y_pair $fingers {{pbias 1.35} {nleg -1.35}} inp inn]
    set fingers [list $nmos_dummy {*}[interleave $xm1 $xm2 25] $nmos_dummy]
    set tracks {{tail 1.5} {o1n 0.75} {vss 0} {o1p -0.75} {tail -1.5}}
    set pair [mos_row xpair sg13_lv_nmos 4 0.8 [expr {$x0 + 3.66}] $y_pair $fingers $tracks inp inn]

    # Place the loads in the well, CMFB half on the right
    set y_load 28.07
    set fingers [list $pmos_dummy {*}[interleave $xm3p $xm3n 15 $xm3d] $pmos_dummy]
    set tracks {{vdd 1.8} {o1n 0.6} {vdd 0} {o1p -0.6} {pbias -1.8}}
    set load [mos_row xload sg13_lv_pmos 5 1 [expr {$x0 + 0.5}] $y_load $fingers $tracks pbias]
    set fingers [list $pmos_dummy {*}[interleave $xm4p $xm4n 5] $pmos_dummy]
    set tracks {{o1n 0.6} {vdd 0} {o1p -0.6}}
    set cmfb [mos_row xcmfb sg13_lv_pmos 2 0.5 [expr {$x0 + 50.5}] $y_load $fingers $tracks vcmfb]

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

    # Strap the tail mirror
    strap [contact_x $t1 16] [list [dict get $t1 bottom] [dict get $t2 bottom]]
    strap [contact_x $t1 17] [list [track $t1 nref] [track $t2 nref]]
    strap [contact_x $t1 18] [list [track $t1 nbias] [dict get $t1 top] [track $t2 nbias] \
        [dict get $t2 top] [dict get $t3 top]]
    foreach j {5 11 25 31} {
        strap [contact_x $t1 $j] [list [track $t1 tail] [track $t2 tail] [track $t3 tail] \
            [track $pair tail 0] [track $pair tail 1]]
    }

    # Strap the supplies
    foreach j {2 8 14 22 28 34} {
        set x [contact_x $t1 $j]
        strap $x [list $y_vss_tap [track $t1 vss] [track $t2 vss] [track $t3 vss] \
            $y_low_tap [track $pair vss] $y_high_tap]
        via_stack $x $y_vss_tap 2 4
        via_stack $x $y_low_tap 1 4
        via_stack $x $y_high_tap 1 4
    }
    foreach x {8.0 14.0 28.0 31.0 44.0 48.0 57.0 62.0} {
        set heights [list [track $load vdd 1] $y_vdd_tap]
        if {$x < [dict get $load x2]} {
            lappend heights [track $load vdd 0]
        }
        strap $x $heights
        via_stack $x $y_vdd_tap 2 4
    }

    # Strap the replica leg and the load bias
    strap [contact_x $replica 0] [list [track $t3 nleg] [track $replica nleg]]
    strap [contact_x $replica 1] [list [track $replica pbias] [track $load pbias] [dict get $load top]]

    # Strap the stage outputs
    foreach x {20.5 36.5} {
        strap $x [list [track $pair o1p] [track $load o1p]]
        strap [expr {$x + 1.0}] [list [track $pair o1n] [track $load o1n]]
    }

    # Connect the shift resistor ends
    via_at 2 $x_shift_left $y_shift
    paint_rect m3 [expr {$x_shift_left - 0.15}] [expr {$y_shift - 0.15}] \
        [expr {$x_shift_left + 0.15}] [dict get $t1 bottom]
    via_stack $x_shift_right $y_shift 2 4
    strap $x_shift_right [list $y_shift [dict get $t1 top]]

    # Bring the signals to pads on the cell edges
    foreach {net y} [list inp [dict get $pair top] inn [dict get $pair bottom] ib_tail [dict get $t1 bottom]] {
        track_rect 0 $x0 $y
        edge_pad $net 0 $y left
    }
    foreach net {o1p o1n} {
        track_rect [dict get $pair x2] $width [track $pair $net]
        edge_pad $net $width [track $pair $net] right
    }
    set y_cmfb [dict get $cmfb top]
    track_rect [dict get $cmfb x2] $width $y_cmfb
    edge_pad vcmfb $width [expr {$y_cmfb + 0.35}] right
}

# Write a cell and the devices under it to build/layout
proc write_gds {cell} {
    global gds_dir root env
    load $cell
    select top cell
    set path [file join $gds_dir $cell.gds]
    gds write $path
    puts "$cell: wrote $path"

    # Add EXTBlock (111/0) over rppd in KLayout, since Magic leaves it out of its GDS
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    puts [exec $python [file join $root layout extblock.py] $path]
}

# Build the cells, and leave Magic with a failure status on any error
if {[catch {
    draw_stage1
    write_gds pirbb_stage1
} problem]} {
    puts stderr "pirbb_core.tcl: $problem"
    exit 1
}
quit -noprompt
