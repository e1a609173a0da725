# pirbb OTA core layout

drc off
crashbackups stop
set root [file normalize [file join [file dirname [info script]] ..]]
set gds_dir [file join $root build layout]
file mkdir $gds_dir

# Cell height, row centres and shared pad heights of the second stage and the replica, which abut
set shared_rows [dict create height 74.5 output 27.45 null 37.4 ro 8.9 vb 32.3 sc 47.0]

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

# Draw a bent rppd in a cell of its own, left loaded, and return the cell's name
# Magic's snake generator draws a resistor whose two ends extract as one node,
# so the stripes and bends are painted here, upright with both ends at the
# bottom. The end stripes reach below the lower bends to keep their contacts
# clear of the bends' SalBlock, and every stripe is shortened so that the
# centre line stays that of the PCell, (b + 1) l + b (2 w + 0.18).
proc bent_rppd_cell {w l bends} {
    if {$bends % 2 == 0} {
        error "a bent rppd needs an odd number of bends to end at the bottom"
    }
    set name [string map {. p} "rppd_bent_${w}_${l}_$bends"]
    if {[info exists ::drawn_cells($name)]} {
        return $name
    }
    set ::drawn_cells($name) 1
    set pitch [expr {$w + 0.18}]
    set push [expr {$w + 0.2}]
    set height [expr {$l - 2.0 * $push / ($bends + 1)}]
    cellname create $name
    load $name

    # Paint the stripes and the bends
    for {set i 0} {$i <= $bends} {incr i} {
        set x [expr {$i * $pitch}]
        set bottom [expr {($i == 0 || $i == $bends) ? -$push : 0.0}]
        paint_rect pres $x $bottom [expr {$x + $w}] $height
        if {$i == $bends} {
            break
        }
        if {$i % 2 == 0} {
            paint_rect pres $x $height [expr {$x + $pitch + $w}] [expr {$height + $w}]
        } else {
            paint_rect pres $x [expr {-$w}] [expr {$x + $pitch + $w}] 0
        }
    }

    # Draw the end contacts as the kit's generator does, with a full Metal2 pad
    foreach x [list 0 [expr {$bends * $pitch}]] {
        foreach {layer near far inset} {poly 0 0.43 0 polycont 0.2 0.36 0.07 m1 0.095 0.385 0.02 via1 0.1 0.38 0.07} {
            paint_rect $layer [expr {$x + $inset}] [expr {-$push - $far}] [expr {$x + $w - $inset}] [expr {-$push - $near}]
        }
        set cx [expr {$x + $w / 2.0}]
        set cy [expr {-$push - 0.24}]
        paint_rect m2 [expr {$cx - 0.21}] [expr {$cy - 0.21}] [expr {$cx + 0.21}] [expr {$cy + 0.21}]
    }
    return $name
}

# Place a bent rppd with its lower left corner at (x, y) and return {x_first x_last y} of its ends
proc place_bent_rppd {name cell x y} {
    set_box $x $y $x $y
    getcell $cell
    identify $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {$x1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y1 + 0.21}]]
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

# Draw the gate tracks over the top and bottom gate contacts of a row where asked
# The row dict gets both track heights, and top or bottom where a track is drawn.
proc gate_tracks {row x_first x_last cy w top bottom} {
    set y_top [expr {$cy + $w / 2.0 + 0.22}]
    set y_bottom [expr {$cy - $w / 2.0 - 0.22}]
    dict set row y_top $y_top
    dict set row y_bottom $y_bottom
    if {$top ne {}} {
        track_rect $x_first $x_last $y_top
        dict set row top $y_top
    }
    if {$bottom ne {}} {
        track_rect $x_first $x_last $y_bottom
        dict set row bottom $y_bottom
    }
    return $row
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
    set row [gate_tracks $row $x_first $x_last $cy $w $top $bottom]
    set y_top [dict get $row y_top]
    set y_bottom [dict get $row y_bottom]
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


# Order the fingers of two matched devices, an even count each, as A BB AA .. BB A
# The row reads the same from either end, so both devices share its centre.
proc palindrome {first second count} {
    set fingers [list $first]
    for {set k 1} {$k < $count} {incr k} {
        set device [expr {$k % 2 ? $second : $first}]
        lappend fingers $device $device
    }
    lappend fingers $first
    return $fingers
}

# Put dummy fingers at both ends of a device, each set on its own diffusion
proc with_dummies {dummy count fingers} {
    if {$count == 0} {
        return $fingers
    }
    set ends [lrepeat $count $dummy]
    return [list {*}$ends | {*}$fingers | {*}$ends]
}

# Return the finger counts of the parts of a device with dummies at both ends
proc part_counts {dummies fingers} {
    if {$dummies == 0} {
        return [list $fingers]
    }
    return [list $dummies $fingers $dummies]
}

# Return the diffusion length of a row whose parts have the given finger counts
proc row_length {l counts} {
    set length [expr {0.34 * ([llength $counts] - 1)}]
    foreach nf $counts {
        set length [expr {$length + 0.3 + $nf * ($l + 0.38)}]
    }
    return $length
}

# Place and wire a row of fingers {drain gate source}, left diffusion edge at x
# A "|" in the list breaks the diffusion, so each part between breaks is one
# generated device. A part whose fingers carry one net throughout is a dummy, and
# its gates are tied to its contacts on Metal2 above and below the diffusion.
# Sources and drains go to Metal3 tracks, each {net offset} from the row centre
# along the whole row, or {net offset part} over one part only, and gates go to
# a track over the top or bottom gate contacts, or to both where they share a net.
proc device_row {name device w l x cy fingers tracks {top {}} {bottom {}}} {
    set pitch [expr {$l + 0.38}]
    set gap 0.34

    # Split the fingers at the breaks
    set parts {}
    set part {}
    foreach finger $fingers {
        if {$finger eq "|"} {
            lappend parts $part
            set part {}
        } else {
            lappend part $finger
        }
    }
    lappend parts $part

    # Place the parts side by side
    set placed {}
    set edge $x
    set index 0
    foreach part $parts {
        set nf [llength $part]
        set cx [expr {$edge + (0.3 + $nf * $pitch) / 2.0}]
        set contacts [place_mos ${name}_$index $device $w $l $nf $cx $cy]
        set dummy 1
        foreach finger $part {
            if {![is_dummy $finger]} {
                set dummy 0
            }
        }
        if {$dummy} {
            set nets [lrepeat [expr {$nf + 1}] [lindex $part 0 0]]
        } else {
            set nets [row_contacts $part]
        }
        lappend placed [dict create fingers $part contacts $contacts nets $nets dummy $dummy]
        set edge [expr {$edge + 0.3 + $nf * $pitch + $gap}]
        incr index
    }
    set x_first $x
    set x_last [expr {$edge - $gap}]
    set row [dict create cy $cy x1 $x_first x2 $x_last parts {}]
    foreach part $placed {
        dict lappend row parts [dict get $part contacts]
    }

    # Wire sources and drains
    foreach entry $tracks {
        lassign $entry net offset index
        if {$index eq {}} {
            track_rect $x_first $x_last [expr {$cy + $offset}]
        } else {
            set contacts [dict get [lindex $placed $index] contacts]
            track_rect [expr {[lindex $contacts 0] - 0.15}] [expr {[lindex $contacts end] + 0.15}] \
                [expr {$cy + $offset}]
        }
        dict lappend row $net [expr {$cy + $offset}]
    }
    set index 0
    foreach part $placed {
        foreach x_contact [dict get $part contacts] net [dict get $part nets] {
            set found 0
            foreach entry $tracks {
                lassign $entry track_net offset only
                if {$track_net eq $net && ($only eq {} || $only == $index)} {
                    via_at 2 $x_contact [expr {$cy + $offset}]
                    set found 1
                }
            }
            if {!$found} {
                error "a contact of $name is on $net, which has no track"
            }
        }
        incr index
    }

    # Wire gates
    set row [gate_tracks $row $x_first $x_last $cy $w $top $bottom]
    set y_top [dict get $row y_top]
    set y_bottom [dict get $row y_bottom]
    set pad_width [tcl::mathfunc::max [expr {$l - 0.22}] 0.2]
    set reach [tcl::mathfunc::max 0.41 [expr {0.15 / $pad_width - 0.145}]]
    foreach part $placed {
        set contacts [dict get $part contacts]
        if {[dict get $part dummy]} {
            set x_low [expr {[lindex $contacts 0] - 0.1}]
            set x_high [expr {[lindex $contacts end] + 0.1}]
            paint_rect m2 $x_low [expr {$cy + $w / 2.0 - 0.33}] $x_high [expr {$y_top + 0.145}]
            paint_rect m2 $x_low [expr {$y_bottom - 0.145}] $x_high [expr {$cy - $w / 2.0 + 0.33}]
            continue
        }
        foreach x_contact [lrange $contacts 0 end-1] finger [dict get $part fingers] {
            set x_finger [expr {$x_contact + $pitch / 2.0}]
            set net [lindex $finger 1]

            # Lengthen the Metal2 gate pads of short fingers outwards to the minimum area
            if {$pad_width * 0.29 < 0.144} {
                set half [expr {$pad_width / 2.0}]
                paint_rect m2 [expr {$x_finger - $half}] [expr {$y_top - 0.145}] \
                    [expr {$x_finger + $half}] [expr {$y_top + $reach}]
                paint_rect m2 [expr {$x_finger - $half}] [expr {$y_bottom - $reach}] \
                    [expr {$x_finger + $half}] [expr {$y_bottom + 0.145}]
            }

            if {$net ne $top && $net ne $bottom} {
                error "the gate net $net of $name has no track"
            }
            if {$net eq $top} {
                via_at 2 $x_finger $y_top
            }
            if {$net eq $bottom} {
                via_at 2 $x_finger $y_bottom
            }
        }
    }
    return $row
}

# Return the position of contact j of a part of a row
proc part_x {row part j} {
    return [lindex [dict get $row parts] $part $j]
}

# Return the first position from start towards stop that lies at least
# clearance away from every taken position
proc free_x {start stop taken clearance} {
    set step [expr {$stop > $start ? 0.05 : -0.05}]
    set count [expr {int(abs($stop - $start) / 0.05)}]
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$start + $k * $step}]
        set free 1
        foreach used $taken {
            if {abs($x - $used) < $clearance} {
                set free 0
            }
        }
        if {$free} {
            return [snap $x]
        }
    }
    error "no free strap position between $start and $stop"
}


# Draw an n-well of its own with a tie strip along its bottom
proc device_well {x1 y1 x2 y2 y_tap} {
    paint_rect nwell $x1 $y1 $x2 $y2
    tap_strip n [expr {$x1 + 0.41}] [expr {$x2 - 0.41}] $y_tap
}

# Carry a net on Metal4 from a via to Metal3 up to a via to Metal5
proc riser {x y_low y_high} {
    via_at 3 $x $y_low
    paint_rect m4 [expr {$x - 0.15}] [expr {$y_low - 0.15}] [expr {$x + 0.15}] [expr {$y_high + 0.15}]
}

# Draw a plain Metal4 column between two heights
proc column {x y1 y2} {
    paint_rect m4 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# Draw a horizontal Metal5 wire
proc wire5 {x1 x2 y} {
    paint_rect m5 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

# Bring a resistor end on Metal2 to a Metal3 height on a Metal4 strap
proc end_strap {x y_end y_to} {
    via_stack $x $y_end 2 3
    strap $x [list $y_end $y_to]
}

# Draw a Metal5 tab down from the bottom plate of a capacitor onto a strap
proc bottom_plate_tab {x y_plate} {
    paint_rect m5 [expr {$x - 0.5}] [expr {$y_plate - 1.2}] [expr {$x + 0.5}] $y_plate
    via_at 4 $x [expr {$y_plate - 0.7}]
}

# Draw a TopMetal1 tab down from the top plate of a capacitor onto a strap
# The tab lands on its own Metal5 pad, kept 0.6 um clear of the bottom plate.
# Magic calls TopVia1 and TopMetal1 via5 and m6, and its via5 wants a 0.62 um box.
proc top_plate_tab {x y_plate} {
    set y_via [expr {$y_plate - 1.1}]
    paint_rect m5 [expr {$x - 0.5}] [expr {$y_via - 0.5}] [expr {$x + 0.5}] [expr {$y_via + 0.5}]
    via_at 4 $x $y_via
    set_box [expr {$x - 0.31}] [expr {$y_via - 0.31}] [expr {$x + 0.31}] [expr {$y_via + 0.31}]
    set saved [units]
    units internal
    sg13g2::via5_draw
    units {*}$saved
    paint_rect m6 [expr {$x - 0.82}] [expr {$y_via - 0.7}] [expr {$x + 0.82}] [expr {$y_plate + 1.5}]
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

# Second stage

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
    set width 76.0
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
    set x_sink [expr {$axis - [row_length 1 [list 1 $m7r_end 15 1 15 $m7r_end 1]] / 2.0}]
    set ends [lrepeat $m7r_end $m7r]
    set fingers [interleave $m7p $m7n 15]
    set fingers [list $nmos_dummy | {*}$ends | {*}[lrange $fingers 0 14] | $m7d | \
        {*}[lrange $fingers 15 end] | {*}$ends | $nmos_dummy]
    set tracks {{outp 1.2} {ib_out 0.6 3} {vss 0} {ro -0.6 1} {ro -0.6 5} {outn -1.2}}
    set sink1 [device_row xm7a sg13_lv_nmos 4 1 $x_sink 5.6 $fingers $tracks ib_out ib_out]
    set fingers [interleave $m7n $m7p 15]
    set fingers [list $nmos_dummy | {*}$ends | {*}[lrange $fingers 0 14] | $nmos_dummy | \
        {*}[lrange $fingers 15 end] | {*}$ends | $nmos_dummy]
    set tracks {{outp 1.2} {vss 0} {ro -0.6 1} {ro -0.6 5} {outn -1.2}}
    set sink2 [device_row xm7b sg13_lv_nmos 4 1 $x_sink 12.2 $fingers $tracks ib_out ib_out]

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

    # Place the nulling resistors at the right end of their row, each in its own well
    set cy_null [dict get $shared_rows null]
    set y_null_tap [expr {$cy_null - $m8_width / 2.0 - 1.3}]
    set y_well_top [expr {$cy_null + $m8_width / 2.0 + 0.31}]
    set null_length [row_length $m8_length [part_counts $m8_dummies $m8_fingers]]
    set x_null_n [expr {$width - 1.21 - $null_length}]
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
    foreach offset {7 18} {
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

# Replica bias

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
    lassign [place_rppd xrz 0.5 16 [expr {$x_h - 16.67}] $y_zero] x_hz x_h_end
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

# Core

# Return the centre of a port label of a cell, in the cell's own um
proc port_centre {cell net} {
    load $cell
    select top cell
    findlabel $net
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Place a cell with its lower left corner at (x, y) and return that corner
proc place_cell {cell name x y} {
    set_box $x $y $x $y
    getcell $cell
    identify $name
    select cell $name
    lassign [box values] x1 y1
    select clear
    if {abs($x1 - $x) > 0.003 || abs($y1 - $y) > 0.003} {
        error "$name landed at ($x1, $y1), not ($x, $y)"
    }
    return [list $x $y]
}

# Draw a horizontal Metal3 wire 0.5 um wide
proc wire3 {x1 x2 y} {
    paint_rect m3 [expr {min($x1, $x2)}] [expr {$y - 0.25}] [expr {max($x1, $x2)}] [expr {$y + 0.25}]
}

# Draw a vertical Metal4 jog with a via to Metal3 at each end
proc jog4 {x y1 y2} {
    paint_rect m4 [expr {$x - 0.25}] [expr {min($y1, $y2) - 0.25}] [expr {$x + 0.25}] [expr {max($y1, $y2) + 0.25}]
    via_at 3 $x $y1
    via_at 3 $x $y2
}

proc draw_core {} {
    puts "pirbb_core: drawing"

    # Read the subcells' ports
    set ports {}
    foreach {cell nets} {
        pirbb_stage1 {inp inn ib_tail o1p o1n vcmfb}
        pirbb_stage2 {o1p o1n outp outn ib_out vgz vb ro sc}
        pirbb_rzbias {ib_rep vgz vb ro sc}
    } {
        foreach net $nets {
            dict set ports $cell $net [port_centre $cell $net]
        }
    }
    load pirbb_stage1
    select top cell
    lassign [box values] _ _ stage1_width stage1_height
    load pirbb_stage2
    select top cell
    lassign [box values] _ _ stage2_width height
    load pirbb_rzbias
    select top cell
    lassign [box values] _ _ replica_width

    # Place stage 1 on the left, then stage 2 and the abutting replica
    # The gap between stage 1 and stage 2 holds the o1 crossover and the vdd riser.
    cellname create pirbb_core
    load pirbb_core
    set gap 8.0
    set x2 [expr {$stage1_width + $gap}]
    set x3 [expr {$x2 + $stage2_width}]
    set width [expr {$x3 + $replica_width}]
    place_cell pirbb_stage1 xs1 0 0
    place_cell pirbb_stage2 xs2 $x2 0
    place_cell pirbb_rzbias xrz $x3 0

    # Check that the pads of the shared nets meet on the common edge
    foreach net {vgz vb ro sc} {
        lassign [dict get $ports pirbb_stage2 $net] _ y_left
        lassign [dict get $ports pirbb_rzbias $net] _ y_right
        if {abs($y_left - $y_right) > 0.003} {
            error "the $net pads of stage 2 and the replica miss each other ($y_left, $y_right)"
        }
    }

    # Join the rails across the gap
    paint_rect m2 $stage1_width 0 $x2 2.5
    paint_rect m2 $stage1_width [expr {$stage1_height - 2.5}] [expr {$stage1_width + 2.0}] $height
    paint_rect m2 $stage1_width [expr {$height - 2.5}] $x2 $height

    # Cross o1p and o1n over to stage 2, whose pads lie in the other order
    foreach {net x_jog} [list o1p [expr {$stage1_width + 2.5}] o1n [expr {$stage1_width + 5.0}]] {
        lassign [dict get $ports pirbb_stage1 $net] _ y_from
        lassign [dict get $ports pirbb_stage2 $net] _ y_to
        wire3 [expr {$stage1_width - 0.5}] $x_jog $y_from
        jog4 $x_jog $y_from $y_to
        wire3 $x_jog [expr {$x2 + 0.5}] $y_to
    }

    # Bring vcmfb up to the top edge
    lassign [dict get $ports pirbb_stage1 vcmfb] _ y_cmfb
    set x_cmfb [expr {$stage1_width + 6.5}]
    wire3 [expr {$stage1_width - 0.5}] $x_cmfb $y_cmfb
    via_at 3 $x_cmfb $y_cmfb
    port_rect vcmfb m4 [expr {$x_cmfb - 0.5}] [expr {$y_cmfb - 0.25}] [expr {$x_cmfb + 0.5}] $height

    # Run the outputs through the replica's free band to the right edge
    foreach net {outp outn} {
        lassign [dict get $ports pirbb_stage2 $net] _ y
        wire3 [expr {$x3 - 0.5}] [expr {$width - 1.0}] $y
        edge_pad $net $width $y right
    }

    # Label the core's ports on the subcells' pads and rails
    # Stage 1's inp is the core's sumn, because sump drives the side whose output is outn.
    foreach {net cell pin x0} [list sumn pirbb_stage1 inp 0 sump pirbb_stage1 inn 0 \
            ib_tail pirbb_stage1 ib_tail 0 ib_out pirbb_stage2 ib_out $x2 ib_rep pirbb_rzbias ib_rep $x3] {
        lassign [dict get $ports $cell $pin] x y
        set x [expr {$x0 + $x}]
        port_rect $net m3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
    port_rect vss m2 0 0 $width 2.5
    port_rect vdd m2 $x2 [expr {$height - 2.5}] $width $height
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
    draw_stage2
    draw_rzbias
    draw_core
    write_gds pirbb_core
} problem]} {
    puts stderr "pirbb_core.tcl: $problem"
    exit 1
}
quit -noprompt
