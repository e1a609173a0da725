# pirbb bias layout

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir pirbb_common.tcl]

# Return the fingers of a row of units, each unit size fingers of one device
# With breaks set, every unit gets its own diffusion.
proc unit_fingers {order kinds size {breaks 0}} {
    set fingers {}
    foreach device $order {
        if {$breaks && $fingers ne {}} {
            lappend fingers |
        }
        lappend fingers {*}[lrepeat $size [dict get $kinds $device]]
    }
    return $fingers
}

proc draw_bias {} {
    puts "pirbb_bias: drawing"

    # Set the device geometry in um
    set pmos_w 6.0
    set mirror_l 1.0
    set cascode_l 0.5
    set nmos_w 5.0
    set nmos_l 2.0
    set resistor_w 0.5
    set resistor_l 36

    # Name the fingers, each {drain gate source}
    set mirrors [dict create \
        mp1 {pref vbp vdd} mp3 {ptail vbp vdd} mp5 {pout vbp vdd} mp7 {prep vbp vdd} mp9 {pcm vbp vdd}]
    set cascodes [dict create \
        mp2 {vbp vbpc pref} mp4 {ib_tail vbpc ptail} mp6 {ib_out vbpc pout} \
        mp8 {ib_rep vbpc prep} mp10 {ib_cm vbpc pcm}]
    set mn1 {vbn vbn vss}
    set mn2 {iref iref vbn}
    set mn3 {nconv vbn vss}
    set mn4 {vbpc iref nconv}
    set nmos_dummy {vss vss vss}
    set pmos_dummy {vdd vdd vdd}
    set outputs {vbp ib_tail ib_out ib_rep ib_cm}

    # Order the units of the five legs, each row reading the same from either end
    set forward {1 3 5 7 9}
    set backward [lreverse $forward]
    set mirror_orders {}
    foreach first [list $forward $backward] second [list $backward $forward] {
        set order {}
        foreach index [list {*}$first {*}$second {*}$first {*}$second] {
            lappend order mp$index
        }
        lappend mirror_orders $order
    }
    set cascode_orders {}
    foreach first [list $forward $backward] second [list $backward $forward] {
        set order {}
        foreach index [list {*}$first {*}$second] {
            lappend order mp[expr {$index + 1}]
        }
        lappend cascode_orders $order
    }

    # Set the cell width from the mirror rows, the widest
    set mirror_length [row_length $mirror_l {1 40 1}]
    set cascode_counts [list 1 {*}[lrepeat 10 4] 1]
    set cascode_length [row_length $cascode_l $cascode_counts]
    set nmos_length [row_length $nmos_l {1 16 1}]
    set stack_length [row_length $nmos_l {1 4 4 4 4 1}]
    set x_mirror 1.5
    set width [snap [expr {2.0 * $x_mirror + $mirror_length}]]
    set x_cascode [snap [expr {($width - $cascode_length) / 2.0}]]
    set x_nmos [snap [expr {($width - $nmos_length) / 2.0}]]
    set x_stack [snap [expr {($width - $stack_length) / 2.0}]]

    # Set the heights from the vss rail up
    set nmos_pitch [expr {$nmos_w + 0.74 + 0.5}]
    set cy_n1 6.4
    set cy_n2 [expr {$cy_n1 + $nmos_pitch}]
    set cy_n3 [expr {$cy_n2 + $nmos_pitch}]
    set y_vss_tap 1.25
    set y_sub_tap [expr {$cy_n3 + $nmos_w / 2.0 + 1.3}]
    set y_resistor [expr {$y_sub_tap + 1.8}]
    set y_well [expr {$y_resistor + 1.8}]
    set y_well_tap [expr {$y_well + 0.8}]
    set cy_m1 [expr {$y_well_tap + $pmos_w / 2.0 + 1.0}]
    set cy_m2 [expr {$cy_m1 + $pmos_w + 1.24}]
    set cy_c1 [expr {$cy_m2 + $pmos_w + 1.6}]
    set cy_c2 [expr {$cy_c1 + $pmos_w + 1.8}]
    set y_channel [expr {$cy_c2 + $pmos_w / 2.0 + 0.82}]
    set channel_pitch 0.6
    set height [snap [expr {$y_channel + 4 * $channel_pitch + 0.15 + 2.2}]]
    set y_vdd_tap [expr {$height - 1.25}]

    # Set the straps in the margins beside the cascode rows
    set x_vdd_left 2.3
    set x_vbpc 4.0
    set x_vbp [expr {$width - 4.0}]
    set x_vdd_right [expr {$width - 2.3}]

    cellname create pirbb_bias
    load pirbb_bias

    # Draw the rails, the substrate ties and the well
    rail vss 0 0 $width 2.5
    rail vdd 0 [expr {$height - 2.5}] $width $height
    substrate_ties 1.0 [expr {$width - 1.0}] [list $y_vss_tap $y_sub_tap]
    well_ties 0.9 $y_well [expr {$width - 0.9}] [expr {$height - 0.5}] $y_vdd_tap
    tap_strip n 1.4 [expr {$width - 1.4}] $y_well_tap

    # Place the NMOS reference rows, mn1 with mn3 in two rows crossed over
    puts "pirbb_bias: placing the NMOS rows"
    set tracks {{vss 1.8} {vbn 0.6} {nconv -0.6} {vss -1.8}}
    set fingers [with_dummies $nmos_dummy 1 [palindrome $mn1 $mn3 8]]
    set n1 [device_row xn1 sg13_lv_nmos $nmos_w $nmos_l $x_nmos $cy_n1 $fingers $tracks vbn]
    set fingers [with_dummies $nmos_dummy 1 [palindrome $mn3 $mn1 8]]
    set n2 [device_row xn2 sg13_lv_nmos $nmos_w $nmos_l $x_nmos $cy_n2 $fingers $tracks vbn]

    # Place the diode cascode and its copy as mn2 mn4 mn4 mn2, four fingers a part
    set kinds [dict create mn2 $mn2 mn4 $mn4]
    set fingers [with_dummies $nmos_dummy 1 [unit_fingers {mn2 mn4 mn4 mn2} $kinds 4 1]]
    set tracks {{vss 2.0} {iref 1.0} {vbn 0} {nconv -1.0} {vbpc -2.0}}
    set n3 [device_row xn3 sg13_lv_nmos $nmos_w $nmos_l $x_stack $cy_n3 $fingers $tracks iref]

    # Place the resistor between the substrate tie and the well, its vbpc end on the strap
    lassign [place_rppd xrp $resistor_w $resistor_l [expr {$x_vbpc - 0.19}] $y_resistor] x_rp_vbpc x_rp_vbp
    if {abs($x_rp_vbpc - $x_vbpc) > 0.003} {
        error "the vbpc end of xrp is at $x_rp_vbpc, not on the strap at $x_vbpc"
    }

    # Place the mirror rows, all five legs in each
    puts "pirbb_bias: placing the PMOS rows"
    set tracks {{vdd 2.4} {pref 1.6} {ptail 0.8} {pout 0} {prep -0.8} {pcm -1.6} {vdd -2.4}}
    set mirror_rows {}
    foreach order $mirror_orders cy [list $cy_m1 $cy_m2] name {xm1 xm2} {
        set fingers [with_dummies $pmos_dummy 1 [unit_fingers $order $mirrors 2]]
        lappend mirror_rows [device_row $name sg13_lv_pmos $pmos_w $mirror_l $x_mirror $cy $fingers $tracks vbp]
    }

    # Place the cascode rows, one diffusion a part
    # The legs share no net between cascodes, so each part has a source and a
    # drain track of its own, and the straps above and below join the parts.
    set cascode_rows {}
    foreach order $cascode_orders cy [list $cy_c1 $cy_c2] name {xc1 xc2} {
        set fingers [with_dummies $pmos_dummy 1 [unit_fingers $order $cascodes 4 1]]
        set tracks [list {vdd 0 0} [list vdd 0 [expr {[llength $order] + 1}]]]
        set index 1
        foreach device $order {
            lassign [dict get $cascodes $device] drain gate source
            lappend tracks [list $source 1.2 $index] [list $drain -1.2 $index]
            incr index
        }
        set row [device_row $name sg13_lv_pmos $pmos_w $cascode_l $x_cascode $cy $fingers $tracks vbpc]
        dict set row order $order
        lappend cascode_rows $row
    }
    lassign $mirror_rows m1 m2
    lassign $cascode_rows c1 c2

    # Draw the channel of the cascode drains above the rows
    set channel {}
    set index 0
    foreach net $outputs {
        set y [expr {$y_channel + $index * $channel_pitch}]
        dict set channel $net $y
        set x_end [expr {$net eq "vbp" ? $x_vbp + 0.15 : $width}]
        track_rect $x_cascode $x_end $y
        incr index
    }

    # Strap the NMOS rows
    puts "pirbb_bias: wiring"
    set x_left [expr {$x_nmos + 1.0}]
    set x_right [expr {$x_nmos + $nmos_length - 1.0}]
    set x_middle [expr {$width / 2.0}]
    foreach x [list $x_left $x_middle $x_right] {
        strap $x [list $y_vss_tap {*}[dict get $n1 vss] {*}[dict get $n2 vss] [track $n3 vss] $y_sub_tap]
        via_stack $x $y_vss_tap 2 4
        via_stack $x $y_sub_tap 1 4
    }
    foreach x [list [expr {$x_middle - 8.0}] [expr {$x_middle + 8.0}]] {
        strap $x [list [track $n1 vbn] [dict get $n1 top] [track $n2 vbn] [dict get $n2 top] [track $n3 vbn]]
    }
    foreach x [list [expr {$x_middle - 4.0}] [expr {$x_middle + 4.0}]] {
        strap $x [list [track $n1 nconv] [track $n2 nconv] [track $n3 nconv]]
    }
    foreach x [list [expr {$x_middle - 12.0}] [expr {$x_middle + 12.0}]] {
        strap $x [list [track $n3 iref] [dict get $n3 top]]
    }

    # Bring iref to its port on the left edge
    set y_iref [dict get $n3 top]
    track_rect 0 [dict get $n3 x1] $y_iref
    port_rect iref m3 0 [expr {$y_iref - 0.15}] 1.0 [expr {$y_iref + 0.15}]

    # Join vbpc from the mn4 drains through the resistor end to the cascode gates
    set y_vbpc [track $n3 vbpc]
    track_rect [expr {$x_vbpc - 0.15}] [dict get $n3 x1] $y_vbpc
    foreach row $cascode_rows {
        track_rect [expr {$x_vbpc - 0.15}] [dict get $row x1] [dict get $row top]
    }
    via_stack $x_vbpc $y_resistor 2 3
    strap $x_vbpc [list $y_vbpc $y_resistor [dict get $c1 top] [dict get $c2 top]]

    # Join vbp from the resistor end to the mirror gates and the mp2 drains
    via_stack $x_rp_vbp $y_resistor 2 3
    track_rect [expr {$x_rp_vbp - 0.15}] [expr {$x_vbp + 0.15}] $y_resistor
    strap $x_vbp [list $y_resistor [dict get $m1 top] [dict get $m2 top] [dict get $channel vbp]]

    # Strap the cascode sources down to the mirror drains and their drains up to the channel
    # Each part has four strap places, so that the straps of both rows pass one another.
    set row_index 0
    foreach row $cascode_rows {
        set part 1
        foreach device [dict get $row order] {
            lassign [dict get $cascodes $device] drain gate source
            set x0 [part_x $row $part 0]
            set x_source [expr {$x0 + 0.3 + $row_index * 0.95}]
            set x_drain [expr {$x0 + 2.25 + $row_index * 0.95}]
            strap $x_source [list [track $m1 $source] [track $m2 $source] [track $row $source]]
            strap $x_drain [list [track $row $drain] [dict get $channel $drain]]
            incr part
        }
        incr row_index
    }

    # Strap the supplies of the PMOS rows and the well ties
    foreach x [list $x_vdd_left $x_vdd_right] {
        set heights [list $y_well_tap $y_vdd_tap]
        foreach row $mirror_rows {
            lappend heights {*}[dict get $row vdd]
        }
        foreach row $cascode_rows {
            lappend heights [track $row vdd]
        }
        strap $x $heights
        via_stack $x $y_well_tap 1 4
        via_stack $x $y_vdd_tap 2 4
    }
    foreach row $cascode_rows {
        set y [track $row vdd]
        track_rect [expr {$x_vdd_left - 0.15}] [dict get $row x1] $y
        track_rect [dict get $row x2] [expr {$x_vdd_right + 0.15}] $y
    }

    # Label the output ports on the right edge
    foreach net [lrange $outputs 1 end] {
        set y [dict get $channel $net]
        port_rect $net m3 [expr {$width - 1.0}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }
    puts "pirbb_bias: $width um x $height um"
}

# Build the cell, and leave Magic with a failure status on any error
if {[catch {
    draw_bias
    write_gds pirbb_bias
} problem]} {
    puts stderr "pirbb_bias.tcl: $problem"
    exit 1
}
quit -noprompt
