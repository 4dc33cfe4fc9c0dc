# Tilt bank layout

source [file join [file dirname [info script]] common.tcl]

# Draw lna_tilt in the current Magic session
proc lna_tilt {} {
    # Generate the devices
    # The switch is turned by 90 degrees, so that its 22 fingers stack up a column under its MIM.
    # Via1 goes on the 11 inner diffusions only, which makes them the drain and leaves both ends on gnd.
    # One contact at the middle of each diffusion keeps the drain metal small, because 1 fF more on
    # each drain adds over 2 fF to the bank's capacitance at code 0.
    set switch [magic::gencell_makecell sg13g2::sg13_hv_nmos guard 0 doports 0 \
        w 1 l 0.45 nf 22 topc 1 botc 0 viasrc 20 viadrn 0 viagate 0 diffcov 20]
    set mim [magic::gencell_makecell sg13g2::cap_cmim w 4.0 l 4.0]
    set resistor [magic::gencell_makecell sg13g2::rppd w 0.5 l 20 bar 0 guard 0]
    load lna_tilt

    # Lay out the row: bit 2 at both ends, bit 0 in the middle, a dummy at each end
    set order {X 2 2 1 0 1 2 2 X}
    set pitch 5.6
    set first_x 2.8
    set switch_y 14.0
    set mim_y 29.6
    set top 33.4
    set right 49.8
    array set gate_row {1 {2.3 2.6} 2 {1.5 1.8}}
    array set drain_row {1 {24.4 24.7} 2 {25.6 25.9}}

    # Find the columns of each bit
    foreach bit {0 1 2} {
        set columns($bit) {}
    }
    set active {}
    for {set column 0} {$column < [llength $order]} {incr column} {
        set kind [lindex $order $column]
        if {$kind ne "X"} {
            lappend columns($kind) $column
            lappend active $column
        }
    }

    # Draw each unit: switch, MIM above it, drain rail, gate bar and gnd rail
    set count {0 0 1 0 2 0}
    set dummy_count 0
    for {set column 0} {$column < [llength $order]} {incr column} {
        set kind [lindex $order $column]
        set x [expr {$first_x + $column * $pitch}]
        set mim_x [expr {$x - 0.3}]

        if {$kind eq "X"} {
            set switch_name MDUMMY_$dummy_count
            set mim_name CDUMMY_$dummy_count
            incr dummy_count
        } else {
            set index [dict get $count $kind]
            dict set count $kind [expr {$index + 1}]
            set switch_name MT${kind}_$index
            set mim_name CT${kind}_$index
        }
        place_cell $switch_name $switch $x $switch_y 90
        place_cell $mim_name $mim $mim_x $mim_y

        # tie the sources to the column's gnd rail over a substrate tap
        paint_rect metal1 [expr {$x - 1.9}] 0 [expr {$x - 0.8}] [expr {$switch_y + 9.28}]
        paint_rect hvpsd [expr {$x - 1.75}] [expr {$switch_y - 9.28}] [expr {$x - 1.15}] [expr {$switch_y + 9.28}]
        paint_rect hvpsc [expr {$x - 1.68}] [expr {$switch_y - 9.21}] [expr {$x - 1.22}] [expr {$switch_y + 9.21}]
        for {set k 0} {$k <= 22} {incr k 2} {
            set y [expr {$switch_y + 9.13 - 0.83 * $k}]
            paint_rect metal1 [expr {$x - 0.9}] [expr {$y - 0.13}] [expr {$x - 0.1}] [expr {$y + 0.13}]
        }

        # join the drains on a metal-3 rail up to the bottom plate
        set rail_low [expr {$kind eq "X" ? 0.2 : $switch_y - 8.45}]
        paint_rect metal3 [expr {$x - 0.345}] $rail_low [expr {$x + 0.155}] 26.8
        for {set k 1} {$k <= 21} {incr k 2} {
            set y [expr {$switch_y + 9.13 - 0.83 * $k}]
            paint_rect metal1 [expr {$x - 0.26}] [expr {$y - 0.15}] [expr {$x + 0.06}] [expr {$y + 0.15}]
            paint_rect metal2 [expr {$x - 0.295}] [expr {$y - 0.185}] [expr {$x + 0.105}] [expr {$y + 0.185}]
            paint_rect via2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.06}] [expr {$y + 0.15}]
        }
        paint_stack {via3 via4} [expr {$x - 0.55}] 26.2 [expr {$x + 0.35}] 26.8
        paint_rect metal5 [expr {$x - 0.55}] 26.2 [expr {$x + 0.35}] 27.2

        # cover the top plate with TopMetal1
        paint_rect m6 [expr {$mim_x - 1.8}] 27.8 [expr {$mim_x + 1.8}] $top

        if {$kind eq "X"} {
            # tie the gate, the drains and both plates to gnd
            paint_rect metal1 [expr {$x + 0.545}] 0.5 [expr {$x + 0.845}] [expr {$switch_y + 8.92}]
            paint_stack {via1 via2} [expr {$x - 0.345}] 0.3 [expr {$x + 0.155}] 0.7
            paint_rect metal5 [expr {$mim_x - 0.5}] 31.7 [expr {$mim_x + 0.5}] 33.3
            paint_rect via5 [expr {$mim_x - 0.4}] 32.3 [expr {$mim_x + 0.4}] 33.1
            continue
        }

        # run the gate bar down to its bit's strap, where the bit has one
        if {$kind == 0} {
            paint_rect metal1 [expr {$x + 0.545}] 4.5 [expr {$x + 0.845}] [expr {$switch_y + 8.92}]
        } else {
            lassign $gate_row($kind) y1 y2
            paint_rect metal1 [expr {$x + 0.545}] $y1 [expr {$x + 0.845}] [expr {$switch_y + 8.92}]
            paint_rect via1 [expr {$x + 0.545}] $y1 [expr {$x + 0.845}] $y2
            lassign $drain_row($kind) y1 y2
            paint_rect via3 [expr {$x - 0.345}] $y1 [expr {$x + 0.155}] $y2
        }
    }

    # Join the top plates with a TopMetal1 strap fed at the centre from the top edge
    set left_x [expr {$first_x + [lindex $active 0] * $pitch - 0.3 - 1.8}]
    set right_x [expr {$first_x + [lindex $active end] * $pitch - 0.3 + 1.8}]
    paint_rect m6 $left_x 27.8 $right_x $top

    # Join the gates and drains of bits 1 and 2 with thin straps
    foreach bit {1 2} {
        set first [expr {$first_x + [lindex $columns($bit) 0] * $pitch}]
        set last [expr {$first_x + [lindex $columns($bit) end] * $pitch}]
        lassign $gate_row($bit) y1 y2
        paint_rect metal2 [expr {$first + 0.545}] $y1 [expr {$last + 0.845}] $y2
        lassign $drain_row($bit) y1 y2
        paint_rect metal4 [expr {$first - 0.345}] $y1 [expr {$last + 0.155}] $y2
    }

    # Place each RH in the gap left of one of its bit's units, head to that unit's drain rail
    foreach bit {0 1 2} gap {3 2 1} {
        set x [expr {$first_x + $gap * $pitch + 1.97}]
        set rail_x [expr {$first_x + ($gap + 1) * $pitch}]
        set y 13.545
        place_cell RH$bit $resistor $x $y
        paint_stack {metal2 metal3} [expr {$x - 0.18}] [expr {$y + 10.055}] [expr {$x + 0.18}] [expr {$y + 10.625}]
        paint_rect via2 [expr {$x - 0.18}] [expr {$y + 10.055}] [expr {$x + 0.18}] [expr {$y + 10.425}]
        paint_rect metal3 [expr {$x - 0.18}] [expr {$y + 10.055}] [expr {$rail_x + 0.155}] [expr {$y + 10.425}]
        paint_rect metal1 [expr {$x - 0.23}] 0.5 [expr {$x + 0.23}] [expr {$y - 10.1}]
        paint_rect metal2 [expr {$x - 0.18}] [expr {$y - 10.425}] [expr {$x + 0.18}] [expr {$y - 9.975}]
    }

    # Place each RG in the gap right of one of its bit's units, foot to that unit's gate bar
    # and head out to its ttrim port on the right edge. The heads step up by bit so that the
    # lines to the edge pass over the other resistors.
    foreach bit {0 1 2} gap {4 5 6} {
        set column_x [expr {$first_x + $gap * $pitch}]
        set x [expr {$column_x + 1.97}]
        set y [expr {13.545 + 0.8 * (2 - $bit)}]
        place_cell RG$bit $resistor $x $y
        paint_rect metal1 [expr {$column_x + 0.545}] [expr {$y - 10.385}] [expr {$x + 0.23}] [expr {$y - 10.1}]
        paint_rect metal2 [expr {$x - 0.18}] [expr {$y - 10.425}] [expr {$x + 0.18}] [expr {$y - 9.975}]
        set head_low [expr {$y + 10.055}]
        set head_high [expr {$y + 10.425}]
        paint_rect metal2 [expr {$x - 0.18}] $head_low $right $head_high
        label_port ttrim$bit metal2 [expr {$right - 0.4}] $head_low $right $head_high [expr {$bit + 1}]
    }

    # Run the gnd rail along the bottom over a substrate tap
    paint_rect metal1 0 0 $right 1.0
    paint_rect hvpsd [expr {$first_x - 1.75}] 0.3 [expr {$first_x + 8 * $pitch + 0.8}] 0.8
    paint_rect hvpsc [expr {$first_x - 1.68}] 0.37 [expr {$first_x + 8 * $pitch + 0.73}] 0.73

    # Label z and gnd at the row centre
    set centre_x [expr {$first_x + 4 * $pitch - 0.3}]
    label_port z m6 [expr {$centre_x - 2.0}] [expr {$top - 1.0}] [expr {$centre_x + 2.0}] $top 4
    label_port gnd metal1 [expr {$centre_x - 2.0}] 0 [expr {$centre_x + 2.0}] 1.0 5

    # Cover the resistors with EXTBlock
    extblock_hint {RG0 RG1 RG2 RH0 RH1 RH2}
}

write_block lna_tilt
