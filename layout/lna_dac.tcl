# DAC layout

source [file join [file dirname [info script]] common.tcl]

# Draw a tap as diffusion, contacts and metal1
proc lna_dac_tap {diffusion contact x1 y1 x2 y2} {
    paint_rect $diffusion $x1 $y1 $x2 $y2
    paint_rect metal1 $x1 $y1 $x2 $y2
    paint_rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# Draw lna_dac in the current Magic session
proc lna_dac {} {
    load lna_dac

    # Generate the devices
    # Source and drain get no vias, which keeps metal2 free over the units for the rows.
    set common {guard 0 viasrc 0 viadrn 0 doports 0}
    set unit [magic::gencell_makecell sg13g2::sg13_hv_pmos {*}$common \
        w 10 l 2 nf 2 topc 0 botc 1 viagate 100]
    set dummy [magic::gencell_makecell sg13g2::sg13_hv_pmos {*}$common \
        w 10 l 2 nf 2 topc 0 botc 1 viagate 0]
    set switch [magic::gencell_makecell sg13g2::sg13_hv_pmos {*}$common \
        w 5 l 0.5 nf 1 topc 1 botc 0 viagate 0]
    set inverter_p [magic::gencell_makecell sg13g2::sg13_hv_pmos {*}$common \
        w 1 l 2 nf 1 topc 1 botc 0 viagate 0]
    set inverter_n [magic::gencell_makecell sg13g2::sg13_hv_nmos {*}$common \
        w 0.5 l 2 nf 1 topc 0 botc 1 viagate 0]
    load lna_dac

    # Run the metal2 rows across the block
    set pitch 6.0
    set width 110.0
    set switch_y 8.8
    array set row {
        iref {-5.35 -4.90}
        source1 {0.60 1.00}
        source2 {1.40 1.80}
        source3 {2.20 2.60}
        itrim {3.20 4.20}
        vcc {8.20 9.40}
        trim0_n {12.00 12.40}
        trim1_n {12.80 13.20}
        trim2_n {13.60 14.00}
        trim3_n {14.40 14.80}
        vcc_upper {15.20 15.60}
    }
    foreach name [array names row] {
        lassign $row($name) y1 y2
        paint_rect metal2 0 $y1 $width $y2
    }

    # Order the columns about the centre, dummies at the ends
    # The reference diode and the bit-0 unit cannot both sit on the centre, so each is half a pitch off it.
    set order {X 3 2 3 1 3 2 3 D 0 3 2 3 1 3 2 3 X}
    set count {0 0 1 0 2 0 3 0}
    set dummy_count 0

    # Draw each unit with its switch above it
    for {set column 0} {$column < [llength $order]} {incr column} {
        set kind [lindex $order $column]
        set x [expr {4.0 + $column * $pitch}]

        if {$kind eq "X"} {
            place_cell dummy_$dummy_count $dummy $x 0
            incr dummy_count

            # tie every terminal to the bottom well tap and both vcc rows
            paint_rect metal1 [expr {$x - 2.51}] -5.23 [expr {$x + 2.51}] -4.80
            paint_rect metal1 [expr {$x - 0.40}] -6.30 [expr {$x + 0.40}] -5.00
            paint_rect metal1 [expr {$x - 0.13}] -4.90 [expr {$x + 0.13}] 15.60
            paint_via via1 [expr {$x - 0.10}] 8.30 [expr {$x + 0.10}] 9.30
            paint_via via1 [expr {$x - 0.10}] 15.30 [expr {$x + 0.10}] 15.50
            continue
        }

        if {$kind eq "D"} {
            set unit_name mdiode
            set switch_name mswd
            set gate_net gnd
        } else {
            dict set count $kind [expr {[dict get $count $kind] + 1}]
            set index [expr {[dict get $count $kind] - 1}]
            set unit_name mu${kind}_$index
            set switch_name msw${kind}_$index
            set gate_net trim${kind}_n
        }
        place_cell $unit_name $unit $x 0
        place_cell $switch_name $switch [expr {$x + 0.44}] $switch_y

        # join the source to the switch drain
        paint_rect metal1 [expr {$x - 0.13}] 4.90 [expr {$x + 0.13}] 6.40

        # take the drains to itrim, or for the reference diode to its gate
        if {$kind eq "D"} {
            paint_rect metal1 [expr {$x - 2.51}] -5.23 [expr {$x - 2.00}] -4.80
            paint_rect metal1 [expr {$x + 2.00}] -5.23 [expr {$x + 2.51}] -4.80
        } else {
            lassign $row(itrim) y1 y2
            foreach side {-1 1} {
                set drain [expr {$x + $side * 2.38}]
                paint_via via1 [expr {$drain - 0.10}] [expr {$y1 + 0.10}] [expr {$drain + 0.10}] [expr {$y2 - 0.10}]
            }
        }

        # join the sources of a bit with more than one unit
        if {$kind in {1 2 3}} {
            lassign $row(source$kind) y1 y2
            paint_via via1 [expr {$x - 0.10}] [expr {$y1 + 0.10}] [expr {$x + 0.10}] [expr {$y2 - 0.10}]
        }

        # tie the switch source to vcc
        lassign $row(vcc) y1 y2
        paint_via via1 [expr {$x + 0.78}] [expr {$y1 + 0.10}] [expr {$x + 0.98}] [expr {$y2 - 0.10}]

        # take the switch gate up to its bit line, or to gnd for the diode switch
        set gate_x1 [expr {$x + 0.29}]
        set gate_x2 [expr {$x + 0.59}]
        if {$gate_net eq "gnd"} {
            paint_rect metal1 $gate_x1 [expr {$switch_y + 2.60}] $gate_x2 20.40
        } else {
            lassign $row($gate_net) y1 y2
            paint_rect metal1 $gate_x1 [expr {$switch_y + 2.60}] $gate_x2 $y2
            paint_via via1 [expr {$gate_x1 + 0.05}] [expr {$y1 + 0.10}] [expr {$gate_x2 - 0.05}] [expr {$y2 - 0.10}]
        }
    }

    # Draw the bit inverters between columns, inputs on the top edge
    set top 21.20
    set bit 0
    foreach column {2 5 11 14} {
        set x [expr {4.0 + $column * $pitch + $pitch / 2}]
        place_cell minvp$bit $inverter_p $x 16.8
        place_cell minvn$bit $inverter_n $x 19.2

        # join the gates and take the input up on metal2
        paint_rect metal1 [expr {$x - 0.30}] 17.35 [expr {$x + 0.30}] 18.90
        paint_via via1 [expr {$x - 0.10}] 17.95 [expr {$x + 0.10}] 18.15
        paint_rect metal2 [expr {$x - 0.20}] 17.90 [expr {$x + 0.20}] $top
        label_port trim$bit metal2 [expr {$x - 0.20}] [expr {$top - 0.40}] [expr {$x + 0.20}] $top [expr {$bit + 2}]

        # join the drains and take them down to the bit line
        lassign $row(trim${bit}_n) y1 y2
        paint_rect metal1 [expr {$x - 1.80}] 19.12 [expr {$x - 1.06}] 19.47
        paint_rect metal1 [expr {$x - 1.80}] 16.28 [expr {$x - 1.06}] 16.70
        paint_rect metal1 [expr {$x - 1.80}] [expr {$y1 - 0.05}] [expr {$x - 1.50}] 19.47
        paint_via via1 [expr {$x - 1.75}] [expr {$y1 + 0.10}] [expr {$x - 1.55}] [expr {$y2 - 0.10}]

        # tie the PMOS source and a well tap to the upper vcc row
        lassign $row(vcc_upper) y1 y2
        paint_rect metal1 [expr {$x + 1.06}] [expr {$y1 - 0.05}] [expr {$x + 1.32}] 16.70
        paint_via via1 [expr {$x + 1.09}] [expr {$y1 + 0.10}] [expr {$x + 1.29}] [expr {$y2 - 0.10}]
        lna_dac_tap hvnsd hvnsc [expr {$x + 1.95}] 16.35 [expr {$x + 2.45}] 17.05
        paint_rect metal1 [expr {$x + 1.06}] 16.35 [expr {$x + 2.45}] 16.70

        # tie the NMOS source to the gnd rail
        paint_rect metal1 [expr {$x + 1.06}] 19.12 [expr {$x + 1.32}] 20.40
        incr bit
    }

    # Draw the well and the well and substrate ties
    paint_rect nwell 0 -7.10 $width 18.00
    lna_dac_tap hvnsd hvnsc 0.70 -6.45 [expr {$width - 0.70}] -5.95
    lna_dac_tap hvpsd hvpsc 0.60 20.30 [expr {$width - 0.60}] 20.80
    paint_rect metal1 0 20.30 $width 20.80

    # Label the remaining ports in schematic order
    lassign $row(iref) y1 y2
    label_port iref metal2 0 $y1 0.40 $y2 1
    lassign $row(itrim) y1 y2
    label_port itrim metal2 [expr {$width - 0.40}] $y1 $width $y2 6
    lassign $row(vcc) y1 y2
    label_port vcc metal2 0 $y1 0.40 $y2 7
    label_port gnd metal1 0 20.30 0.40 20.80 8
}

write_block lna_dac
