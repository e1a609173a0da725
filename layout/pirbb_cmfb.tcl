# pirbb common-mode feedback layout

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir pirbb_common.tcl]

# Place a bent rppd on its side with its ends on the right, lower left corner at (x, y)
# Return {x_end y_first y_last}, the ends of its first and last stripe.
proc place_side_rppd {name cell x y} {
    set_box $x $y $x $y
    getcell $cell 270
    identify $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {$x2 - 0.21}] [expr {$y1 + 0.25}] [expr {$y2 - 0.25}]]
}

proc draw_cmfb {} {
    puts "pirbb_cmfb: drawing"

    # Set the outline and the row heights
    set width 46.0
    set height 35.8
    set x0 2.5
    set cy_tail 5.62
    set y_tie 8.72
    set cy_pair 12.5
    set cy_ref [expr {$cy_pair - 0.5}]
    set y_cap 8.4
    set y_sense_low 16.8
    set sense_gap 0.8
    set cy_load 31.2
    set y_well 29.1
    set y_rail_vss 1.25
    set y_rail_vdd [expr {$height - 1.25}]
    set bent [bent_rppd_cell 0.5 41 7]

    cellname create pirbb_cmfb
    load pirbb_cmfb

    # Draw the rails, the substrate ties and the load well
    rail vss 0 0 $width 2.5
    rail vdd 0 [expr {$height - 2.5}] $width $height
    substrate_ties 1.0 [expr {$width - 1.0}] [list $y_rail_vss $y_tie]

    # Name the fingers, each {drain gate source}
    # The right finger of xm1 is turned round, so the pair row is its own mirror image.
    set xm1 {vcmfb sense srcp}
    set xm1_turned {srcp sense vcmfb}
    set xm2 {dref vcm srcn}
    set xm3 {vcmfb vcmfb vdd}
    set xm4 {dref dref vdd}
    set xm5p {srcp ib_cm vss}
    set xm5n {srcn ib_cm vss}
    set xm5d {nref ib_cm vss}
    set xm6 {ib_cm vcm nref}
    set nmos_dummy {vss vss vss}
    set pmos_dummy {vdd vdd vdd}

    # Place the tail row, reference in the middle
    # The halves mirror each other, so the three devices share the row's centre.
    puts "pirbb_cmfb: placing devices"
    set half [list $xm5p $xm5n $xm5n $xm5p $xm5p $xm5n]
    set fingers [list $nmos_dummy | {*}$half | $xm5d $xm5d | {*}[lreverse $half] | $nmos_dummy]
    set tracks {{srcp 1.2} {vss 0.4} {nref -0.4 2} {srcn -1.2}}
    set tail [device_row xm5 sg13_lv_nmos 4 2 $x0 $cy_tail $fingers $tracks ib_cm]

    # Place the error pair as A | BB | A between dummies
    set fingers [list $nmos_dummy | $xm1 | $xm2 $xm2 | $xm1_turned | $nmos_dummy]
    set tracks {{vcmfb 1.8} {srcp 0.9} {dref 0} {srcn -0.9} {vss -1.8}}
    set pair [device_row xm12 sg13_lv_nmos 5 0.5 $x0 $cy_pair $fingers $tracks sense vcm]

    # Place the degeneration resistor on the level of srcp, right of the pair
    set y_deg [track $pair srcp]
    lassign [place_rppd xrdeg 1 9 [expr {[dict get $pair x2] + 1.0}] $y_deg] x_deg_left x_deg_right

    # Place the reference cascode over the middle of the tail row
    set x_ref [expr {[part_x $tail 2 1] + 0.53}]
    if {$x_ref - 0.3 < $x_deg_right + 1.0} {
        error "xm6 at $x_ref comes too close to xrdeg, which ends at $x_deg_right"
    }
    set ref [device_row xm6 sg13_lv_nmos 4 0.5 [expr {$x_ref - 0.15}] $cy_ref [list $xm6] \
        {{ib_cm 0.9} {nref -0.9}} {} vcm]
    if {abs([dict get $ref bottom] - [dict get $pair bottom]) > 0.003} {
        error "the vcm tracks of xm6 and the pair are not level"
    }

    # Place the loads in their well under the vdd rail
    set fingers [list $pmos_dummy | {*}[palindrome $xm3 $xm4 4] | $pmos_dummy]
    set tracks {{vcmfb 0.6} {vdd 0} {dref -0.6}}
    set loads [device_row xm34 sg13_lv_pmos 2 0.5 $x0 $cy_load $fingers $tracks vcmfb dref]
    well_ties 1.0 $y_well [expr {[dict get $loads x2] + 1.5}] [expr {$height - 0.5}] $y_rail_vdd

    # Place the sense capacitors side by side on the right
    set x_cap_p [expr {$width - 1.7 - 2.0 * 8.2 - 1.4}]
    set x_cap_n [expr {$x_cap_p + 8.2 + 1.4}]
    foreach {name x} [list xcsp $x_cap_p xcsn $x_cap_n] {
        set_box $x $y_cap $x $y_cap
        magic::gencell sg13g2::cap_cmim $name w 7 l 7 doports 0
    }

    # Place the sense resistors on their sides, one above the other, ends on the right
    set y_sense_high [expr {$y_sense_low + 5.26 + $sense_gap}]
    set x_sense [expr {$width - 2.0 - 42.475}]
    lassign [place_side_rppd xrsp $bent $x_sense $y_sense_low] x_end y_outp y_sense_p
    lassign [place_side_rppd xrsn $bent $x_sense $y_sense_high] _ y_outn y_sense_n
    if {$y_outn < $y_sense_p + 1.0} {
        error "the ends of xrsp and xrsn come too close"
    }

    # Strap the supplies
    puts "pirbb_cmfb: wiring"
    foreach x [list [part_x $pair 0 0] [part_x $pair 4 1]] {
        strap $x [list $y_rail_vss [track $tail vss] $y_tie [track $pair vss]]
        via_stack $x $y_rail_vss 2 4
        via_stack $x $y_tie 1 4
    }
    foreach j {3 5} {
        set x [part_x $tail 1 $j]
        strap $x [list $y_rail_vss [track $tail vss]]
        via_stack $x $y_rail_vss 2 4
    }
    foreach x [list [part_x $loads 0 1] [part_x $loads 2 1]] {
        strap $x [list [track $loads vdd] $y_rail_vdd]
        via_stack $x $y_rail_vdd 2 4
    }

    # Join the tails to the pair's sources, each net at both ends of the pair
    foreach net {srcp srcn} contacts {{{1 0} {3 1}} {{2 0} {2 2}}} {
        foreach contact $contacts {
            strap [part_x $pair {*}$contact] [list [track $tail $net] [track $pair $net]]
        }
    }

    # Join the degeneration resistor between the sources
    track_rect [dict get $pair x2] [expr {$x_deg_left + 0.15}] $y_deg
    via_at 2 $x_deg_left $y_deg
    set y_srcn [track $pair srcn]
    track_rect [dict get $pair x2] [expr {$x_deg_right + 0.15}] $y_srcn
    via_stack $x_deg_right $y_deg 2 3
    strap $x_deg_right [list $y_deg $y_srcn]

    # Join the pair's drains to the loads
    foreach contact {{1 1} {3 0}} {
        strap [part_x $pair {*}$contact] [list [track $pair vcmfb] [track $loads vcmfb] [dict get $loads top]]
    }
    strap [part_x $pair 2 1] [list [track $pair dref] [track $loads dref] [dict get $loads bottom]]

    # Wire the reference cascode to the tail row
    strap [part_x $ref 0 0] [list [track $tail nref] [track $ref nref]]
    strap [part_x $ref 0 1] [list [dict get $tail top] [track $ref ib_cm]]
    track_rect [dict get $pair x2] [dict get $ref x1] [dict get $pair bottom]

    # Tie the capacitor plates down to the resistor ends
    # Each capacitor has its top plate tab on the left and its bottom plate tab on the right.
    set x_tab_outp [expr {$x_cap_p + 2.0}]
    set x_tab_outn [expr {$x_cap_n + 2.0}]
    set x_plate_p [expr {$x_cap_p + 5.5}]
    set x_plate_n [expr {$x_cap_n + 5.5}]
    foreach x [list $x_tab_outp $x_tab_outn] {
        top_plate_tab $x $y_cap
    }
    foreach x [list $x_plate_p $x_plate_n] {
        bottom_plate_tab $x $y_cap
    }
    column $x_tab_outp [expr {$y_cap - 1.1}] $y_outp
    via_at 3 $x_tab_outp $y_outp
    column $x_tab_outn [expr {$y_cap - 1.1}] $y_outn
    via_at 3 $x_tab_outn $y_outn
    set y_pair_sense [dict get $pair top]
    foreach x [list $x_plate_p $x_plate_n] {
        column $x [expr {$y_cap - 0.7}] $y_sense_n
        foreach y [list $y_sense_p $y_sense_n] {
            via_at 3 $x $y
        }
    }
    via_at 3 $x_plate_p $y_pair_sense
    track_rect [dict get $pair x2] [expr {$x_plate_p + 0.15}] $y_pair_sense

    # Bring the resistor ends onto Metal3 wires to the plate columns
    foreach y [list $y_outp $y_sense_p $y_outn $y_sense_n] {
        via_stack $x_end $y 2 3
    }
    foreach {y x_far} [list $y_sense_p $x_plate_p $y_sense_n $x_plate_p] {
        track_rect [expr {$x_far - 0.15}] [expr {$x_end + 0.21}] $y
    }

    # Label the ports at the cell edges
    foreach {net y} [list outp $y_outp outn $y_outn] {
        track_rect [expr {[set x_tab_$net] - 0.15}] $width $y
        edge_pad $net $width $y right
    }
    foreach {net y x_to} [list ib_cm [dict get $tail top] [dict get $tail x1] \
            vcm [dict get $pair bottom] [dict get $pair x1] \
            vcmfb [dict get $loads top] [dict get $loads x1]] {
        track_rect 0 $x_to $y
        edge_pad $net 0 $y left
    }
    puts "pirbb_cmfb: $width um x $height um"
}

# Build the cell, and leave Magic with a failure status on any error
if {[catch {
    draw_cmfb
    write_gds pirbb_cmfb
} problem]} {
    puts stderr "pirbb_cmfb.tcl: $problem"
    exit 1
}
quit -noprompt
