# pirbb OTA core layout

set layout_dir [file dirname [file normalize [info script]]]
foreach part {pirbb_common pirbb_stage1 pirbb_stage2 pirbb_rzbias} {
    source [file join $layout_dir $part.tcl]
}

# Return the centre of a label of a cell, in the cell's own um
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

proc draw_core {} {
    puts "pirbb_core: drawing"

    # Read the subcells' ports and inner labels
    set ports {}
    foreach {cell nets} {
        pirbb_stage1 {inp inn ib_tail nbias o1p o1n vcmfb}
        pirbb_stage2 {o1p o1n outp outn ib_out vgz vb ro sc zp zn}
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
        net_label $net m3 [expr {$x_jog + 0.5}] [expr {$y_to - 0.25}] [expr {$x_jog + 1.5}] [expr {$y_to + 0.25}]
    }

    # Label the Miller nodes of stage 2 under their flattened names
    # Extraction keeps only the top cell's labels, so a bench reaches zp and zn
    # through these even where the layout no longer matches the schematic.
    foreach net {zp zn} {
        lassign [dict get $ports pirbb_stage2 $net] x y
        set x [expr {$x2 + $x}]
        net_label xs2_$net m4 [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] [expr {$y + 0.5}]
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
            ib_tail pirbb_stage1 ib_tail 0 nbias pirbb_stage1 nbias 0 ib_out pirbb_stage2 ib_out $x2 \
            ib_rep pirbb_rzbias ib_rep $x3] {
        lassign [dict get $ports $cell $pin] x y
        set x [expr {$x0 + $x}]
        port_rect $net m3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
    port_rect vss m2 0 0 $width 2.5
    port_rect vdd m2 $x2 [expr {$height - 2.5}] $width $height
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
