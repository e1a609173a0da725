# pirbb layout procedures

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

# Paint a shape and label it with the name of an inner net
proc net_label {net layer x1 y1 x2 y2} {
    paint_rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    select area label
    setlabel sticky true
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
