# Divnotch active core layout

# Paint one rectangle in microns
proc paint_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint several layers over one rectangle
proc paint_stack {layers x1 y1 x2 y2} {
    foreach layer $layers {
        paint_rect $layer $x1 $y1 $x2 $y2
    }
}

# Cut a via with both its metals a margin past the cut
proc paint_via {cut x1 y1 x2 y2 {margin 0.05}} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $cut]
    foreach metal $metals {
        paint_rect $metal [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
    paint_rect $cut $x1 $y1 $x2 $y2
}

# Label a net on the metal under a rectangle
proc label_net {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# Label a port on metal at the block edge, with its index where one is given
proc label_port {name layer x1 y1 x2 y2 {index ""}} {
    paint_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make {*}$index
}

# Place a cell with its origin at (x, y), turned by angle degrees
proc place_cell {name cell x y {angle 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $angle child 0 0
    identify $name
}

# Place a cascode as eight rows of npn13G2 cells on the kit cell's pitch, the lower device
# in rows 0 to 3, and hand the column and row centres back to the caller
proc place_cascode {lower upper columns x0 y0 xname yname} {
    upvar $xname xs $yname ys
    for {set col 0} {$col < $columns} {incr col} {
        set xs($col) [expr {$x0 + 3.35 + 6.7 * $col}]
    }
    for {set row 0} {$row < 8} {incr row} {
        set ys($row) [expr {$y0 + 3.33 + 7.11 * $row}]
    }
    for {set row 0} {$row < 8} {incr row} {
        set device [expr {$row < 4 ? $lower : $upper}]
        for {set col 0} {$col < $columns} {incr col} {
            place_cell ${device}_[expr {($row % 4) * $columns + $col}] npn13G2 $xs($col) $ys($row)
        }
    }
}

# Generate a kit device and place it centred at (x, y)
proc place_device {name device x y angle args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    place_cell $name $cell $x $y $angle
}

# Read the kit's npn13G2 cell, keeping its GDS layers
proc read_npn13g2 {} {
    if {[lsearch [cellname list allcells] npn13G2] < 0} {
        gds readonly true
        gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    }
}

# Draw EXTBlock 0.18 um around each named rppd through a mask hint, because the
# GDS writer leaves it out and the kit's deck needs it (Rppd.d)
proc extblock_hint {names} {
    set hints {}
    foreach name $names {
        select cell $name
        lassign [box values] x1 y1 x2 y2
        lappend hints [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
    }
    select clear
    property MASKHINTS_EXTBLOCK $hints
}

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

# Cut a via centred on (x, y), with both metals 0.06 um past the cut
proc lna_reference_via {cut x y {width 0.62} {height 0.62}} {
    set x1 [expr {$x - $width / 2.0}]
    set y1 [expr {$y - $height / 2.0}]
    set x2 [expr {$x + $width / 2.0}]
    set y2 [expr {$y + $height / 2.0}]
    paint_via $cut $x1 $y1 $x2 $y2 0.06
}

# Stack vias from level first to level last at (x, y)
proc lna_reference_stack {x y first last} {
    for {set level $first} {$level <= $last} {incr level} {
        lna_reference_via via$level $x $y
    }
}

# Generate a kit device with its lower left corner at (x, y)
proc lna_reference_place {type name x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$args
}

# Generate a 2 um MOS with its gates joined and no vias
proc lna_reference_mos {type name x y width nf} {
    lna_reference_place $type $name $x $y w $width l 2 nf $nf topc 1 botc 0 \
        conn_gates 1 viasrc 0 viadrn 0 viagate 0
}

# Centre of stripe k from the lower left corner of a generated device
proc lna_reference_stripe {kind k} {
    set first [dict get {p 0.77 n 0.15} $kind]
    return [expr {$first + 2.38 * $k}]
}

# Tie every stripe of a dummy down to the tap row and its gate bar to stripe 0
proc lna_reference_dummy {kind x y nf tap} {
    set bottom [dict get {p 0.69 n 0.25} $kind]
    set bar [dict get {p 10.92 n 10.48} $kind]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + [lna_reference_stripe $kind $k]}]
        paint_rect metal1 [expr {$xs - 0.13}] $tap [expr {$xs + 0.13}] [expr {$y + $bottom + 0.1}]
    }
    set xs [expr {$x + [lna_reference_stripe $kind 0]}]
    paint_rect metal1 [expr {$xs - 0.13}] [expr {$y + $bar - 0.45}] [expr {$xs + 0.13}] [expr {$y + $bar}]
}

# Strap the given stripes on metal2 at height track and drop it to metal3
proc lna_reference_strap {kind x y stripes track x1 x2} {
    set yt [expr {$y + $track}]
    paint_rect metal2 [expr {$x + $x1}] [expr {$yt - 0.4}] [expr {$x + $x2}] [expr {$yt + 0.4}]
    foreach k $stripes {
        lna_reference_via via1 [expr {$x + [lna_reference_stripe $kind $k]}] $yt 0.2 0.62
    }
    for {set k [lindex $stripes 0]} {$k < [lindex $stripes end]} {incr k 2} {
        lna_reference_via via2 [expr {$x + [lna_reference_stripe $kind $k] + 1.19}] $yt
    }
}

# Lift the gate bar through metal2 to the gate track at height track
proc lna_reference_gate {kind x y xs track} {
    set bar [dict get {p 10.76 n 10.32} $kind]
    set xg [expr {$x + $xs}]
    set top [expr {$y + $bar + 0.8}]
    paint_rect metal1 [expr {$xg - 0.41}] [expr {$y + $bar}] [expr {$xg + 0.41}] $top
    lna_reference_via via1 $xg [expr {$y + $bar + 0.41}]
    paint_rect metal2 [expr {$xg - 0.41}] [expr {$y + $track - 0.4}] [expr {$xg + 0.41}] $top
    lna_reference_via via2 $xg [expr {$y + $track}]
}

# Tap a row with diffusion and contacts inside a metal1 bar
proc lna_reference_taprow {diffusion contact x1 x2 y1 y2 {inset 0.1}} {
    paint_rect $diffusion [expr {$x1 + 1.2}] [expr {$y1 + $inset}] [expr {$x2 - 1.2}] [expr {$y2 - 0.1}]
    paint_rect $contact [expr {$x1 + 1.4}] [expr {$y1 + $inset + 0.15}] [expr {$x2 - 1.4}] [expr {$y2 - 0.25}]
    paint_rect metal1 $x1 $y1 $x2 $y2
}

# Draw lna_reference in the current Magic session
proc lna_reference {} {
    load lna_reference

    # Set out the PMOS rows, the NMOS row, the bus and the tracks
    set top 57.6
    set right 180.2
    set rows {17.6 31.0 44.4}
    set columns {2.4 9.0 34.64 60.28 85.92 111.56 137.2}
    set nmos_y 2.6
    set bus {iref 147.8 ngate 149.4 pgate 151.0 ibias3 152.6 ibias2 154.2 ibias1 155.8}
    set ptrack {pgate 9.7 ngate 8.2 ibias2 6.7 ibias3 5.2 ibias1 3.7}
    set ntrack {ngate 9.3 pgate 7.8 iref 6.3 core_sense 4.8}
    set reach {}

    # Place the mirror array with MP4 at the centre, outputs point-symmetric about it
    set plan {
        {dummy ibias1 ibias3 ibias2 ibias3 ibias1 dummy}
        {dummy ibias1 ngate pgate spare ibias1 dummy}
        {dummy ibias1 ibias3 ibias2 ibias3 ibias1 dummy}
    }
    set count {}
    foreach y $rows line $plan {
        set tap [expr {$y - 0.6}]
        set nets {pgate}
        foreach x $columns role $line {
            dict incr count $role
            set name [dict get {dummy pdummy spare pspare ibias1 mout1 ibias2 mout2 ibias3 mout3 ngate mp3 pgate mp4} $role]
            set name ${name}_[dict get $count $role]
            if {$role eq "dummy"} {
                lna_reference_mos sg13_hv_pmos $name $x $y 10 2
                lna_reference_dummy p $x $y 2 $tap
                continue
            }
            lna_reference_mos sg13_hv_pmos $name $x $y 10 10
            if {$role eq "spare"} {
                lna_reference_dummy p $x $y 10 $tap
                continue
            }
            for {set k 0} {$k <= 10} {incr k 2} {
                set xs [expr {$x + [lna_reference_stripe p $k]}]
                paint_rect metal1 [expr {$xs - 0.13}] $tap [expr {$xs + 0.13}] [expr {$y + 0.8}]
            }
            lna_reference_strap p $x $y {1 3 5 7 9} [dict get $ptrack $role] 2.85 22.49
            lna_reference_gate p $x $y 13.86 [dict get $ptrack pgate]
            if {$role ni $nets} {
                lappend nets $role
            }
        }

        # Route the row's tracks to the bus on metal3
        foreach net $nets {
            set yt [expr {$y + [dict get $ptrack $net]}]
            set xb [dict get $bus $net]
            paint_rect metal3 [lindex $columns 1] [expr {$yt - 0.4}] [expr {$xb + 0.41}] [expr {$yt + 0.4}]
            lna_reference_via via3 $xb $yt
            dict lappend reach $net $yt
        }

        # Tap the well under the row
        lna_reference_taprow hvnsd hvnsc 0.4 146.0 [expr {$y - 1.5}] [expr {$y - 0.5}]
        paint_rect metal2 0.4 [expr {$y - 1.5}] 146.0 [expr {$y - 0.5}]
        for {set x 3.0} {$x < 146.0} {set x [expr {$x + 10.0}]} {
            lna_reference_via via1 $x [expr {$y - 1.0}]
        }
    }
    paint_rect nwell 0.4 15.2 146.0 56.2

    # Join the taps with supply bars at both ends and along the top
    foreach x {0.4 145.0} {
        paint_rect metal1 $x 16.1 [expr {$x + 1.0}] $top
        paint_rect metal2 $x 16.1 [expr {$x + 1.0}] $top
    }
    paint_rect metal2 0.4 56.6 $right $top
    foreach x {0.9 145.5 179.9} {
        lna_reference_via via1 $x 57.1
    }

    # Tap the substrate along the bottom edge, inset so that its thick oxide stays inside
    lna_reference_taprow hvpsd hvpsc 0.4 $right 0.0 1.6 0.4

    # Place the NMOS row with MN1 and MSINK between the MN2 units
    set nrow {
        ndummy_1 dummy 19.5 2
        mn2_3 mn2 25.36 5
        mn2_2 mn2 38.36 5
        mn1 mn1 51.36 5
        msink msink 64.36 1
        mn2_1 mn2 67.84 5
        mn2_0 mn2 80.84 5
        ndummy_2 dummy 93.84 2
    }
    set y $nmos_y
    set ground 1.5
    foreach {name role x nf} $nrow {
        lna_reference_mos sg13_hv_nmos $name $x $y 10 $nf
        if {$role eq "dummy"} {
            lna_reference_dummy n $x $y $nf $ground
            continue
        }
        switch $role {
            mn2 {
                lna_reference_strap n $x $y {0 2 4} [dict get $ntrack pgate] 0.0 12.2
                lna_reference_strap n $x $y {1 3 5} [dict get $ntrack core_sense] 2.23 12.35
                lna_reference_gate n $x $y 6.1 [dict get $ntrack ngate]
            }
            mn1 {
                lna_reference_strap n $x $y {0 2 4} [dict get $ntrack ngate] 0.0 12.2
                lna_reference_gate n $x $y 6.1 [dict get $ntrack ngate]
            }
            msink {
                lna_reference_strap n $x $y {0} [dict get $ntrack iref] 0.0 2.68
                lna_reference_via via2 [expr {$x + 1.34}] [expr {$y + [dict get $ntrack iref]}]
                lna_reference_gate n $x $y 1.34 [dict get $ntrack ngate]
            }
        }
        if {$role ne "mn2"} {
            for {set k 1} {$k <= $nf} {incr k 2} {
                set xs [expr {$x + [lna_reference_stripe n $k]}]
                paint_rect metal1 [expr {$xs - 0.13}] $ground [expr {$xs + 0.13}] [expr {$y + 0.35}]
            }
        }
    }

    # Route the NMOS tracks to the bus
    foreach {net x1} {ngate 25.36 pgate 25.36 iref 64.36} {
        set yt [expr {$y + [dict get $ntrack $net]}]
        set xb [dict get $bus $net]
        paint_rect metal3 $x1 [expr {$yt - 0.4}] [expr {$xb + 0.41}] [expr {$yt + 0.4}]
        lna_reference_via via3 $xb $yt
        dict lappend reach $net $yt
    }

    # Turn RCORE on its side left of the row, R1 to core_sense and R2 to the tap
    lna_reference_place rppd rcore 2.4 5.0 w 2 l 14.4 bar 0 guard 0
    select cell rcore
    rotate 90
    select clear
    set sense [expr {$y + [dict get $ntrack core_sense]}]
    paint_rect metal3 17.1 5.07 17.85 [expr {$sense + 0.4}]
    paint_rect metal3 17.1 [expr {$sense - 0.4}] 93.2 [expr {$sense + 0.4}]
    lna_reference_via via2 17.47 6.0 0.2 0.8
    paint_rect metal1 2.445 $ground 2.735 5.1

    # Place the start-up devices in a column of their own right of the bus. RSENSE
    # and RKICK are drawn straight at 2 l + 2 w + 0.18 um, the length of their
    # one-bend schematic form, which the match reads back as l = 20 um and b = 1.
    lna_reference_place rppd rsense 159.2 2.6 w 0.5 l 41.18 bar 0 guard 0
    lna_reference_place rppd rkick 160.7 2.6 w 0.5 l 41.18 bar 0 guard 0
    foreach x {159.2 160.7} {
        paint_rect metal1 [expr {$x + 0.02}] $ground [expr {$x + 0.48}] 2.9
        paint_rect metal2 [expr {$x + 0.07}] 2.6 [expr {$x + 0.43}] 3.2
    }
    lna_reference_place sg13_hv_nmos mdetect 164.0 4.0 w 0.3 l 10 nf 1 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0
    lna_reference_place sg13_hv_nmos mkick 164.0 7.0 w 1 l 1 nf 1 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0
    lna_reference_place sg13_hv_pmos mpull 158.0 52.0 w 0.3 l 20 nf 1 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0

    # Tap MPULL's own well and tie its source to the supply line
    paint_rect nwell 157.4 49.3 180.6 54.4
    lna_reference_taprow hvnsd hvnsc 158.5 $right 50.3 51.3
    paint_rect metal1 179.02 52.69 $right 52.85
    paint_rect metal1 179.6 50.3 $right $top

    # Wire startup_gate to MPULL, MDETECT and MKICK
    paint_rect metal3 157.5 3.92 158.3 53.18
    paint_rect metal1 157.5 52.69 158.9 52.85
    lna_reference_stack 157.9 52.77 1 2
    paint_rect metal1 163.2 4.25 164.28 4.41
    lna_reference_via via1 163.5 4.33
    paint_rect metal2 157.5 3.93 163.91 4.73
    lna_reference_via via2 157.9 4.33
    paint_rect metal1 164.43 8.32 165.25 9.62
    lna_reference_via via1 164.84 9.2
    paint_rect metal2 157.5 8.8 165.21 9.6
    lna_reference_via via2 157.9 9.2

    # Wire startup_kick from MKICK to RKICK
    paint_rect metal1 165.4 7.45 167.9 7.91
    lna_reference_stack 167.5 7.68 1 2
    paint_rect metal3 167.2 7.27 167.8 45.2
    paint_rect metal2 160.75 43.8 161.15 45.2
    lna_reference_via via2 160.95 44.9 0.2 0.4
    paint_rect metal3 160.6 44.6 167.8 45.2

    # Wire startup_sense from MDETECT to RSENSE
    paint_rect metal1 174.4 4.25 176.5 4.41
    lna_reference_stack 176.1 4.33 1 2
    paint_rect metal3 175.8 3.92 176.4 47.0
    paint_rect metal2 159.25 43.8 159.65 47.0
    lna_reference_via via2 159.45 46.7 0.2 0.4
    paint_rect metal3 159.1 46.4 176.4 47.0

    # Feed the start-up gates and MKICK's drain from the bus on metal2
    paint_rect metal1 169.1 4.62 169.9 6.02
    lna_reference_via via1 169.5 5.6
    paint_rect metal2 149.0 5.2 169.9 6.0
    lna_reference_stack 149.4 5.6 2 3
    paint_rect metal1 169.6 53.06 170.4 55.82
    lna_reference_via via1 170.0 55.4
    paint_rect metal2 149.0 55.0 170.41 55.8
    lna_reference_stack 149.4 55.4 2 3
    paint_rect metal1 163.0 7.45 164.28 7.91
    lna_reference_via via1 163.3 7.68
    paint_rect metal2 150.6 7.28 163.71 8.08
    lna_reference_stack 151.0 7.68 2 3
    dict lappend reach ngate 5.6 55.4
    dict lappend reach pgate 7.68

    # Run the bus on metal4, the outputs to the top edge and iref to the bottom edge
    foreach {net xb} $bus {
        set ys [lsort -real [dict get $reach $net]]
        set y1 [expr {[lindex $ys 0] - 0.41}]
        set y2 [expr {[lindex $ys end] + 0.41}]
        if {[string match ibias* $net]} {
            set y2 $top
        }
        if {$net eq "iref"} {
            set y1 0.0
        }
        paint_rect metal4 [expr {$xb - 0.4}] $y1 [expr {$xb + 0.4}] $y2
    }

    # Cover the resistors with EXTBlock
    extblock_hint {rcore rsense rkick}

    # Label the ports at the edges and the inner nets
    foreach {net xb} $bus {
        if {$net eq "iref"} {
            label_port iref metal4 [expr {$xb - 0.4}] 0.0 [expr {$xb + 0.4}] 0.8
        } elseif {[string match ibias* $net]} {
            label_port $net metal4 [expr {$xb - 0.4}] [expr {$top - 0.8}] [expr {$xb + 0.4}] $top
        }
    }
    label_port vcc metal2 0.4 56.6 3.4 $top
    label_port gnd metal1 0.4 0.0 3.4 1.6
    label_net ngate metal4 149.0 20.0 149.8 21.0
    label_net pgate metal4 150.6 20.0 151.4 21.0
    label_net core_sense metal3 40.0 [expr {$sense - 0.4}] 41.0 [expr {$sense + 0.4}]
    label_net startup_gate metal3 157.5 20.0 158.3 21.0
    label_net startup_kick metal3 167.2 20.0 167.8 21.0
    label_net startup_sense metal3 175.8 20.0 176.4 21.0
}

# Draw lna_input in the current Magic session
proc lna_input {} {
    read_npn13g2
    load lna_input

    # Lay out the grid: five columns, Q1 in rows 0 to 3, Q2 in rows 4 to 7
    set x0 29.0
    set y0 5.0
    set pitch_y 7.11
    place_cascode Q1 Q2 5 $x0 $y0 cx cy
    set left [expr {$cx(0) - 0.975}]
    set right [expr {$cx(4) + 0.975}]

    # Join emitters, bases and collectors along each row
    for {set row 0} {$row < 8} {incr row} {
        set y $cy($row)
        paint_rect m2 [expr {$cx(0) - 0.925}] [expr {$y - 0.785}] [expr {$cx(4) + 0.925}] [expr {$y + 0.77}]
        paint_rect m1 $left [expr {$y - 2.3}] $right [expr {$y - 1.02}]
        paint_rect m1 [expr {$cx(0) - 0.925}] [expr {$y + 1.01}] [expr {$cx(4) + 0.925}] [expr {$y + 2.3}]
    }

    # Stack every Q1 emitter up to the e1 plate
    for {set row 0} {$row < 4} {incr row} {
        for {set col 0} {$col < 5} {incr col} {
            paint_stack {via2 via3 via4} [expr {$cx($col) - 0.8}] [expr {$cy($row) - 0.6}] \
                [expr {$cx($col) + 0.8}] [expr {$cy($row) + 0.6}]
        }
    }

    # Run spines up the four column gaps: casc1 on track 0, x on track 1, b1 or cb1 on track 2
    for {set gap 0} {$gap < 4} {incr gap} {
        set t0 [expr {$cx($gap) + 1.4}]
        set t1 [expr {$cx($gap) + 2.85}]
        set t2 [expr {$cx($gap) + 4.3}]
        set xt0 [expr {$t0 + 1.0}]
        set xt1 [expr {$t1 + 1.0}]
        set xt2 [expr {$t2 + 1.0}]

        paint_rect m3 $t0 [expr {$cy(0) + 1.4}] $xt0 [expr {$cy(7) + 0.6}]
        paint_rect m3 $t2 [expr {$cy(0) - 2.2}] $xt2 [expr {$cy(3) - 1.4}]
        paint_rect m3 $t1 [expr {$cy(4) + 1.4}] $xt1 [expr {$cy(7) + 2.2}]
        paint_rect m3 $t2 [expr {$cy(4) - 2.2}] $xt2 [expr {$cy(7) - 1.4}]

        for {set row 0} {$row < 4} {incr row} {
            set y $cy($row)
            paint_stack {via1 via2} $t0 [expr {$y + 1.4}] $xt0 [expr {$y + 2.2}]
            paint_stack {via1 via2} $t2 [expr {$y - 2.2}] $xt2 [expr {$y - 1.4}]
        }
        for {set row 4} {$row < 8} {incr row} {
            set y $cy($row)
            paint_rect via2 $t0 [expr {$y - 0.6}] $xt0 [expr {$y + 0.6}]
            paint_stack {via1 via2} $t1 [expr {$y + 1.4}] $xt1 [expr {$y + 2.2}]
            paint_stack {via1 via2} $t2 [expr {$y - 2.2}] $xt2 [expr {$y - 1.4}]
        }
    }

    # Join the spines with metal-4 bars between rows: b1 across Q1, x and cb1 across Q2
    set b1_y [expr {$y0 + 2 * $pitch_y}]
    set x_y [expr {$y0 + 6 * $pitch_y}]
    set cb1_low [expr {$y0 + 5 * $pitch_y}]
    set cb1_high [expr {$y0 + 7 * $pitch_y}]
    paint_rect m4 [expr {$cx(0) + 4.3}] [expr {$b1_y - 1.0}] 68.0 [expr {$b1_y + 1.0}]
    paint_rect m4 [expr {$cx(0) + 2.85}] [expr {$x_y - 1.0}] [expr {$cx(3) + 3.85}] [expr {$x_y + 1.0}]
    foreach y [list $cb1_low $cb1_high] {
        paint_rect m4 [expr {$cx(0) + 4.3}] [expr {$y - 1.0}] 63.0 [expr {$y + 1.0}]
    }
    for {set gap 0} {$gap < 4} {incr gap} {
        set t1 [expr {$cx($gap) + 2.85}]
        set t2 [expr {$cx($gap) + 4.3}]
        paint_rect via3 $t2 [expr {$b1_y - 0.8}] [expr {$t2 + 1.0}] [expr {$b1_y + 0.8}]
        paint_rect via3 $t1 [expr {$x_y - 0.8}] [expr {$t1 + 1.0}] [expr {$x_y + 0.8}]
        foreach y [list $cb1_low $cb1_high] {
            paint_rect via3 $t2 [expr {$y - 0.8}] [expr {$t2 + 1.0}] [expr {$y + 0.8}]
        }
    }

    # Collect e1 on a metal-5 plate over Q1 that reaches the bottom edge
    paint_rect m5 [expr {$cx(0) - 1.2}] 0 [expr {$cx(4) + 1.2}] [expr {$cy(3) + 1.5}]
    label_port e1 m5 [expr {$cx(0) - 1.2}] 0 [expr {$cx(4) + 1.2}] 1.0

    # Take b1 down the two gaps beside the centre column
    foreach gap {1 2} {
        paint_rect m4 [expr {$cx($gap) + 2.85}] 0 [expr {$cx($gap) + 5.3}] [expr {$b1_y + 1.0}]
    }
    label_port b1 m4 [expr {$cx(1) + 2.85}] 0 [expr {$cx(2) + 5.3}] 1.5

    # Take x up from the middle of Q2 to the top edge
    set top 65.0
    paint_rect m5 [expr {$cx(2) - 3.5}] [expr {$x_y - 1.0}] [expr {$cx(2) + 3.5}] $top
    paint_rect via4 [expr {$cx(2) - 3.3}] [expr {$x_y - 0.8}] [expr {$cx(2) + 3.3}] [expr {$x_y + 0.8}]
    label_port x m5 [expr {$cx(2) - 3.5}] [expr {$top - 1.0}] [expr {$cx(2) + 3.5}] $top

    # Tie the substrate beside the arrays to the ground rail
    paint_rect psd 26.85 3.0 27.85 [expr {$cy(7) + 2.5}]
    paint_rect psc 27.1 3.25 27.6 [expr {$cy(7) + 2.25}]
    paint_rect m1 27.1 0.5 27.6 3.5
    paint_rect m1 27.1 0.5 155.0 2.5

    # Place CIN with rf_in on its top plate and lb_a on its bottom plate
    place_device CIN cap_cmim 13.5 19.0 0 w 23.8 l 23.8
    label_port rf_in m6 0 15.0 2.5 23.0
    paint_rect m5 9.5 0 17.5 7.0
    label_port lb_a m5 9.5 0 17.5 1.0

    # Place the mirror diode QD1 beside Q1, with RBD1 and RB1
    place_cell QD1 npn13G2 70.5 11.5
    place_device RBD1 rppd 64.5 30.15 0 w 0.5 l 39.1 bar 0 guard 0
    place_device RB1 rppd 67.5 17.5 0 w 0.5 l 1.69 bar 0 guard 0

    # Ground the emitter of QD1
    paint_rect m2 70.0 1.0 71.0 11.0
    paint_rect via1 70.0 1.0 71.0 2.0

    # Tie the base of QD1 to the foot of RBD1 (bd1)
    paint_rect m1 64.27 10.1 69.6 10.48
    paint_rect m2 64.2 10.0 64.8 10.5

    # Join ibias to the collector of QD1, the head of RBD1 and the foot of RB1
    paint_rect m1 69.6 12.51 71.4 13.3
    paint_rect via1 69.8 12.7 71.2 13.2
    paint_rect m2 65.4 12.6 71.4 13.3
    paint_rect m2 65.4 0 66.2 50.125
    paint_rect m2 64.32 49.755 66.2 50.125
    paint_rect m2 65.4 16.23 67.68 16.6
    label_port ibias m2 65.4 0 66.4 1.0

    # Lift the head of RB1 to the b1 bar
    paint_rect m2 67.2 18.4 67.8 19.6
    paint_stack {via2 via3} 67.2 18.9 67.8 19.6

    # Part the Q2 base bars (b2) from the CCB1 riser (cb1) with a gap, so that the top level can carry the bars' inductance
    label_port b2 m4 61.0 [expr {$cb1_high - 1.0}] 63.0 [expr {$cb1_high + 1.0}]
    label_port cb1 m4 64.2 56.2 66.2 57.4

    # Decouple the cascode base with CCB1 and feed it through RCB1.
    # wmax 0 and lmax 0 lift the generator's 30 um limit on a MIM side, which the kit's deck does not share.
    place_device CCB1 cap_cmim 87.0 43.5 0 w 36 l 36 wmax 0 lmax 0
    paint_rect m4 64.2 [expr {$cb1_low - 1.0}] 66.2 57.6
    paint_rect via4 64.4 [expr {$cb1_low - 0.8}] 66.0 [expr {$cb1_high + 0.8}]
    paint_rect via5 64.8 [expr {$cb1_low - 0.4}] 65.6 [expr {$cb1_high + 0.4}]
    paint_rect m6 64.2 [expr {$cb1_low - 1.0}] 70.0 [expr {$cb1_high + 1.0}]
    place_device RCB1 rppd 66.5 58.5 0 w 4 l 1 bar 0 guard 0
    paint_rect m2 64.52 56.8 68.48 57.945
    paint_stack {via2 via3} 64.7 56.9 66.0 57.5
    paint_rect m2 64.52 59.055 68.48 64.6
    paint_rect via2 64.7 62.8 68.3 64.4

    # Build the vl supply with RVL from vcc and CVL to ground
    place_device CVL cap_cmim 129.6 25.1 0 w 45 l 45 wmax 0 lmax 0
    place_device RVL rppd 129.6 53.5 0 w 16 l 3.2 bar 0 guard 0
    paint_rect m2 121.67 49.9 137.53 51.845
    paint_stack {via2 via3} 122.0 49.9 137.2 50.9
    paint_rect via4 122.0 49.5 137.2 51.3
    paint_rect via5 122.5 49.6 136.7 51.2
    paint_rect m6 121.0 46.0 138.0 51.7
    paint_rect m6 141.0 46.0 151.0 $top
    label_port vl m6 141.0 [expr {$top - 1.0}] 151.0 $top
    paint_rect m2 121.67 55.155 137.53 64.6
    paint_rect via2 122.0 62.8 137.2 64.4

    # Run the vcc rail along the top edge
    paint_rect m3 64.52 62.6 139.53 64.6
    paint_rect m3 100.0 62.6 110.0 $top
    label_port vcc m3 100.0 [expr {$top - 1.0}] 110.0 $top

    # Drop both MIM bottom plates to the ground rail
    paint_rect m5 105.6 24.9 106.6 46.0
    paint_rect m5 107.0 0.3 152.2 2.1
    paint_stack {via1 via2 via3 via4} 107.5 0.6 151.7 1.8
    label_port gnd m1 150.0 0.5 155.0 2.5

    # Cover the resistors with EXTBlock
    extblock_hint {RBD1 RB1 RCB1 RVL}
}

# Place an rppd centred at (x, y) and return the lower and upper edges of its two metal-2 heads
proc lna_second_resistor {name x y w l} {
    place_device $name rppd $x $y 0 w $w l $l bar 0 guard 0
    set inner [expr {$l / 2.0 + 0.055}]
    set outer [expr {$l / 2.0 + 0.425}]
    return [list [expr {$y - $outer}] [expr {$y - $inner}] [expr {$y + $inner}] [expr {$y + $outer}]]
}

# Draw lna_second in the current Magic session
proc lna_second {} {
    # Device sizes in um, as in the schematic
    set cm2_side 11.6
    set c2_side 6.4
    set ccb2_side 36
    set cz_side 28
    set rcb2_w 16
    set rcb2_l 1
    set rl_w 2.5
    set rl_l 1
    set rz_w 12
    set rz_l 1
    set rbd2_l 47
    set rb2_l 1.69

    read_npn13g2
    load lna_second

    # Lay out the grid: six columns, Q3 in rows 0 to 3, Q4 in rows 4 to 7, right of CCB2, its channel and the snubber
    set x0 [expr {$ccb2_side + 19.0}]
    set y0 5.0
    set pitch_y 7.11
    place_cascode Q3 Q4 6 $x0 $y0 cx cy
    for {set row 0} {$row <= 8} {incr row} {
        set edge($row) [expr {$y0 + $pitch_y * $row}]
    }
    set array_right [expr {$cx(5) + 3.35}]
    set centre [expr {$cx(2) + 3.35}]
    set cm2_half [expr {$cm2_side / 2.0 + 0.6}]
    set cm2_right [expr {$x0 - 3.0}]
    set cm2_x [expr {$cm2_right - $cm2_half}]
    set cm2_y [expr {1.0 + $cm2_half}]

    # Join bases and Q4 collectors with thin metal-1 bars, each only as long as its spine needs.
    # Substrate fringe on these bars is most of the wiring load on b3, cb2 and z.
    for {set row 0} {$row < 8} {incr row} {
        set y $cy($row)
        if {$row < 4} {
            set pieces {0 1 2 3 4 5}
        } else {
            set pieces {0 2 3 5}
            foreach {first last} {0 1 2 3 4 5} {
                paint_rect m1 [expr {$cx($first) - 0.925}] [expr {$y + 1.01}] [expr {$cx($last) + 0.925}] [expr {$y + 1.49}]
            }
        }
        foreach {first last} $pieces {
            paint_rect m1 [expr {$cx($first) - 0.975}] [expr {$y - 1.5}] [expr {$cx($last) + 0.975}] [expr {$y - 1.02}]
        }
    }

    # Run a y spine beside every column, fed by short stubs from Q3 collectors and Q4 emitters.
    # Stubs replace full row bars on y, which would add tens of fF against the bars beside them.
    # The spines run on metal 4 through Q3, away from the metal-3 b3 spines, because Miller multiplies b3 to y.
    for {set col 0} {$col < 6} {incr col} {
        set t [expr {$cx($col) + 1.5}]
        paint_rect m4 $t [expr {$cy(0) + 1.4}] [expr {$t + 1.0}] [expr {$edge(4) + 0.5}]
        paint_rect m3 $t [expr {$edge(4) - 0.5}] [expr {$t + 1.0}] [expr {$cy(7) + 0.6}]
        for {set row 0} {$row < 4} {incr row} {
            set y $cy($row)
            paint_rect m1 [expr {$cx($col) - 0.925}] [expr {$y + 1.01}] [expr {$t + 1.0}] [expr {$y + 2.3}]
            paint_stack {via1 via2 via3} $t [expr {$y + 1.4}] [expr {$t + 1.0}] [expr {$y + 2.2}]
            paint_stack {via2 via3 via4} [expr {$cx($col) - 0.8}] [expr {$y - 0.6}] \
                [expr {$cx($col) + 0.8}] [expr {$y + 0.6}]
        }
        for {set row 4} {$row < 8} {incr row} {
            set y $cy($row)
            paint_rect m2 [expr {$cx($col) - 0.9}] [expr {$y - 0.6}] [expr {$t + 1.0}] [expr {$y + 0.6}]
            paint_rect via2 $t [expr {$y - 0.6}] [expr {$t + 1.0}] [expr {$y + 0.6}]
        }
    }

    # Run b3 and z spines up gaps 0, 2 and 4, cb2 spines up gaps 1 and 3
    for {set gap 0} {$gap < 5} {incr gap} {
        set b1 [expr {$cx($gap) + 3.6}]
        set b2 [expr {$b1 + 0.6}]
        if {$gap % 2 == 0} {
            paint_rect m3 $b1 [expr {$cy(0) - 2.2}] $b2 [expr {$cy(3) - 1.4}]
            set z1 [expr {$cx($gap) + 3.8}]
            set z2 [expr {$z1 + 1.0}]
            paint_rect m3 $z1 [expr {$cy(4) + 1.4}] $z2 [expr {$cy(7) + 2.2}]
            for {set row 0} {$row < 4} {incr row} {
                paint_stack {via1 via2} $b1 [expr {$cy($row) - 2.2}] $b2 [expr {$cy($row) - 1.4}]
            }
            for {set row 4} {$row < 8} {incr row} {
                paint_stack {via1 via2} $z1 [expr {$cy($row) + 1.4}] $z2 [expr {$cy($row) + 2.2}]
            }
        } else {
            paint_rect m3 $b1 [expr {$cy(4) - 2.2}] $b2 [expr {$cy(7) - 1.4}]
            for {set row 4} {$row < 8} {incr row} {
                paint_stack {via1 via2} $b1 [expr {$cy($row) - 2.2}] $b2 [expr {$cy($row) - 1.4}]
            }
        }
    }

    # Join the spines with bars between rows: b3 and cb2 on metal 2, z on metal 4
    set channel [expr {$ccb2_side + 3.0}]
    set rb2_x [expr {$array_right + 1.2}]
    paint_rect m2 [expr {$cm2_right - 2.0}] [expr {$edge(2) - 0.5}] [expr {$rb2_x + 0.3}] [expr {$edge(2) + 0.5}]
    paint_rect m2 51.0 [expr {$edge(5) - 0.5}] [expr {$cx(3) + 4.2}] [expr {$edge(5) + 0.5}]
    paint_rect m2 [expr {$x0 - 2.0}] [expr {$edge(7) - 0.5}] [expr {$cx(3) + 4.2}] [expr {$edge(7) + 0.5}]
    paint_rect m4 [expr {$cx(0) + 3.8}] [expr {$edge(6) - 0.5}] [expr {$cx(4) + 4.8}] [expr {$edge(6) + 0.5}]
    for {set gap 0} {$gap < 5} {incr gap} {
        set b1 [expr {$cx($gap) + 3.6}]
        if {$gap % 2 == 0} {
            paint_rect via2 $b1 [expr {$edge(2) - 0.4}] [expr {$b1 + 0.6}] [expr {$edge(2) + 0.4}]
            paint_rect via3 [expr {$cx($gap) + 3.9}] [expr {$edge(6) - 0.4}] [expr {$cx($gap) + 4.7}] [expr {$edge(6) + 0.4}]
        } else {
            foreach row {5 7} {
                paint_rect via2 $b1 [expr {$edge($row) - 0.4}] [expr {$b1 + 0.6}] [expr {$edge($row) + 0.4}]
            }
        }
    }

    # Collect e3 on metal-5 fingers over the Q3 columns that join below the array.
    # Fingers rather than one plate keep e3 off the y and b3 spines. The current runs along the fingers, so they add little inductance.
    set e3_top [expr {$cy(3) + 0.9}]
    set e3_left [expr {$cx(0) - 1.4}]
    set e3_right [expr {$cx(5) + 0.9}]
    paint_rect m5 $e3_left 0 $e3_right [expr {$y0 + 1.0}]
    for {set col 0} {$col < 6} {incr col} {
        paint_rect m5 [expr {$cx($col) - 1.4}] 0 [expr {$cx($col) + 0.9}] $e3_top
    }
    label_port e3 m5 $e3_left 0 $e3_right 1.0

    # Join the y spines with a metal-4 bar between Q3 and Q4
    paint_rect m4 [expr {$cx(0) + 1.5}] [expr {$edge(4) - 0.5}] [expr {$cx(5) + 2.5}] [expr {$edge(4) + 0.5}]
    for {set col 0} {$col < 6} {incr col} {
        paint_rect via3 [expr {$cx($col) + 1.6}] [expr {$edge(4) - 0.4}] [expr {$cx($col) + 2.4}] [expr {$edge(4) + 0.4}]
    }

    # Place C2 over the middle of the array, its bottom plate fed straight down onto the y bar
    set c2_half [expr {$c2_side / 2.0 + 0.6}]
    set c2_y [expr {$e3_top + 0.84 + $c2_half}]
    place_device C2 cap_cmim $centre $c2_y 0 w $c2_side l $c2_side
    paint_rect via4 [expr {$centre - $c2_half + 0.4}] [expr {$edge(4) - 0.4}] [expr {$centre + $c2_half - 0.4}] [expr {$edge(4) + 0.4}]

    # Take fb from the top plate of C2 to the left edge on TopMetal2
    set plate [expr {$c2_side / 2.0 - 0.2}]
    set fb_half 1.1
    paint_rect via6 [expr {$centre - $plate}] [expr {$c2_y - $plate}] [expr {$centre + $plate}] [expr {$c2_y + $plate}]
    paint_rect m7 0 [expr {$c2_y - $fb_half}] [expr {$centre + $plate}] [expr {$c2_y + $fb_half}]
    paint_rect m7 [expr {$centre - $plate}] [expr {$c2_y - $plate}] [expr {$centre + $plate}] [expr {$c2_y + $plate}]
    label_port fb m7 0 [expr {$c2_y - $fb_half}] 1.0 [expr {$c2_y + $fb_half}]

    # Place CM2 below the Q3 corner, x on its top plate at the bottom edge, b3 from its bottom plate up to the b3 bar
    place_device CM2 cap_cmim $cm2_x $cm2_y 0 w $cm2_side l $cm2_side
    label_port x m6 [expr {$cm2_x - 2.5}] 0 [expr {$cm2_x + 2.5}] [expr {$cm2_y - $cm2_half + 1.3}]
    paint_rect m5 [expr {$cm2_right - 2.0}] [expr {$cm2_y + $cm2_half - 0.5}] $cm2_right [expr {$edge(2) + 0.8}]
    paint_stack {via2 via3 via4} [expr {$cm2_right - 1.8}] [expr {$edge(2) - 0.6}] [expr {$cm2_right - 0.2}] [expr {$edge(2) + 0.6}]

    # Take z up from the middle of Q4 to the top edge on TopMetal1
    set top_row [expr {$edge(8) + 3.5}]
    set top [expr {$top_row + 3.1}]
    set zc [expr {$cx(2) + 4.3}]
    paint_rect m4 [expr {$zc - 1.5}] [expr {$edge(6) - 1.0}] [expr {$zc + 1.5}] [expr {$edge(6) + 1.0}]
    paint_rect m5 [expr {$zc - 2.0}] [expr {$edge(6) - 1.0}] [expr {$zc + 2.0}] [expr {$edge(6) + 1.0}]
    paint_rect via4 [expr {$zc - 1.3}] [expr {$edge(6) - 0.8}] [expr {$zc + 1.3}] [expr {$edge(6) + 0.8}]
    paint_rect via5 [expr {$zc - 1.5}] [expr {$edge(6) - 0.5}] [expr {$zc + 1.5}] [expr {$edge(6) + 0.5}]
    paint_rect m6 [expr {$zc - 2.0}] [expr {$edge(6) - 1.0}] [expr {$zc + 2.0}] $top
    label_port z m6 [expr {$zc - 2.0}] [expr {$top - 1.0}] [expr {$zc + 2.0}] $top

    # Tie the substrate beside the arrays to the ground rail
    set tap [expr {$x0 - 2.15}]
    paint_rect psd $tap 3.0 [expr {$tap + 1.0}] [expr {$cy(7) + 2.5}]
    paint_rect psc [expr {$tap + 0.25}] 3.25 [expr {$tap + 0.75}] [expr {$cy(7) + 2.25}]
    paint_rect m1 [expr {$tap + 0.25}] 0.5 [expr {$tap + 0.75}] 3.5

    # Place the mirror diode QD2 beside Q3, with RBD2 and RB2
    set qd2_x [expr {$array_right + 8.6}]
    set rbd2_x [expr {$array_right + 2.6}]
    set ibias_x [expr {$array_right + 3.5}]
    set rb2_y [expr {$edge(2) + 0.2 - $rb2_l / 2.0 - 0.425}]
    set rbd2_y [expr {10.6 + $rbd2_l / 2.0}]
    place_cell QD2 npn13G2 $qd2_x 11.5
    set rbd2 [lna_second_resistor RBD2 $rbd2_x $rbd2_y 0.5 $rbd2_l]
    set rb2 [lna_second_resistor RB2 $rb2_x $rb2_y 0.5 $rb2_l]

    # Ground the emitter of QD2
    paint_rect m2 [expr {$qd2_x - 0.5}] 1.0 [expr {$qd2_x + 0.5}] 11.0
    paint_rect via1 [expr {$qd2_x - 0.5}] 1.0 [expr {$qd2_x + 0.5}] 2.0

    # Tie the base of QD2 to the foot of RBD2 (bd2)
    paint_rect m1 [expr {$rbd2_x - 0.23}] 10.1 [expr {$qd2_x - 0.9}] 10.48
    paint_rect m2 [expr {$rbd2_x - 0.3}] 10.0 [expr {$rbd2_x + 0.3}] 10.5

    # Join ibias to the collector of QD2, the head of RBD2 and the foot of RB2
    set rbd2_head [lindex $rbd2 3]
    paint_rect m1 [expr {$qd2_x - 0.9}] 12.51 [expr {$qd2_x + 0.9}] 13.3
    paint_rect via1 [expr {$qd2_x - 0.7}] 12.7 [expr {$qd2_x + 0.7}] 13.2
    paint_rect m2 $ibias_x 12.6 [expr {$qd2_x + 0.9}] 13.3
    paint_rect m2 $ibias_x 0 [expr {$ibias_x + 0.8}] $rbd2_head
    paint_rect m2 [expr {$rbd2_x - 0.18}] [lindex $rbd2 2] [expr {$ibias_x + 0.8}] $rbd2_head
    paint_rect m2 [expr {$rb2_x - 0.18}] [lindex $rb2 0] [expr {$ibias_x + 0.8}] [lindex $rb2 1]
    label_port ibias m2 $ibias_x 0 [expr {$ibias_x + 0.8}] 1.0

    # Part the Q4 base bars (b4) from the channel (cb2), so that the top level can carry the bars' inductance
    label_port b4 m2 [expr {$x0 - 2.0}] [expr {$edge(7) - 0.5}] $x0 [expr {$edge(7) + 0.5}]

    # Damp the b4 bars with RSNUB and CSNUB in the column between the channel and the array.
    # CSNUB keeps 2 um from the channel's TopMetal1 plate.
    set snub_x 46.8
    set rsnub [lna_second_resistor RSNUB $snub_x 31.5 7 0.5]
    place_device CSNUB cap_cmim $snub_x 45.0 0 w 6 l 20
    paint_rect m2 43.37 [lindex $rsnub 2] 52.0 32.3
    paint_rect m2 51.0 31.8 52.0 [expr {$edge(5) + 0.5}]
    paint_rect m2 43.6 29.0 45.6 [lindex $rsnub 1]
    paint_stack {via2 via3 via4 via5} 43.8 29.2 45.4 30.6
    paint_rect m6 43.4 29.0 45.8 36.0
    paint_rect m5 47.0 26.0 50.0 35.0
    paint_stack {via1 via2 via3 via4} 47.2 26.2 49.8 27.8
    paint_rect m1 47.0 0.5 50.0 28.0

    # Place CCB2 beside Q4 and lift its channel onto its top plate
    set ccb2_half [expr {$ccb2_side / 2.0 + 0.6}]
    set ccb2_x [expr {1.0 + $ccb2_half}]
    set ccb2_y [expr {$edge(8) + 0.7 - $ccb2_half}]
    place_device CCB2 cap_cmim $ccb2_x $ccb2_y 0 w $ccb2_side l $ccb2_side wmax 0 lmax 0
    paint_rect m4 $channel [expr {$edge(5) - 1.0}] [expr {$channel + 2.0}] [expr {$top_row + 1.5}]
    paint_rect via4 [expr {$channel + 0.2}] [expr {$edge(5) - 0.8}] [expr {$channel + 1.8}] [expr {$edge(7) + 0.8}]
    paint_rect via5 [expr {$channel + 0.6}] [expr {$edge(5) - 0.4}] [expr {$channel + 1.4}] [expr {$edge(7) + 0.4}]
    paint_rect m6 [expr {$ccb2_x + $ccb2_half - 1.6}] [expr {$edge(5) - 1.0}] [expr {$channel + 2.0}] [expr {$edge(7) + 1.0}]
    label_port cb2 m4 $channel [expr {$edge(7) + 2.0}] [expr {$channel + 2.0}] [expr {$edge(7) + 3.0}]

    # Feed cb2 from vcc through RCB2 above CCB2
    set rcb2_x [expr {$ccb2_x + $ccb2_half - $rcb2_w / 2.0}]
    set rcb2 [lna_second_resistor RCB2 $rcb2_x $top_row $rcb2_w $rcb2_l]
    set rail_low [expr {$edge(8) + 0.3}]
    set rail_high [expr {$edge(8) + 1.3}]
    set half [expr {$rcb2_w / 2.0 - 0.07}]
    paint_rect m2 [expr {$rcb2_x - $half}] $rail_low [expr {$rcb2_x + $half}] [lindex $rcb2 1]
    paint_rect via2 [expr {$rcb2_x - $half + 0.2}] [expr {$rail_low + 0.2}] [expr {$rcb2_x + $half - 0.2}] [expr {$rail_high - 0.2}]
    paint_rect m2 [expr {$rcb2_x - $half}] [lindex $rcb2 2] [expr {$channel + 2.0}] [expr {$top_row + 1.5}]
    paint_stack {via2 via3} [expr {$channel + 0.2}] [expr {[lindex $rcb2 2] + 0.15}] [expr {$channel + 1.8}] [expr {$top_row + 1.3}]

    # Run the vcc rail just above the array, out to the top edge beside z
    set rz_x [expr {$array_right + 16.0}]
    paint_rect m3 [expr {$rcb2_x - $half}] $rail_low [expr {$rz_x + $rz_w / 2.0 - 0.07}] $rail_high
    set vcc_x [expr {$centre + 6.0}]
    label_port vcc m3 $vcc_x $rail_low [expr {$vcc_x + 3.0}] $top

    # Join z and vz through RL under the z strap
    set rl [lna_second_resistor RL $zc $top_row $rl_w $rl_l]
    set half [expr {$rl_w / 2.0 - 0.07}]
    set pad_top [expr {[lindex $rl 3] + 1.6}]
    paint_rect m2 [expr {$zc - $half}] [lindex $rl 2] [expr {$zc + $half}] $pad_top
    paint_stack {via2 via3 via4} [expr {$zc - $half + 0.1}] [expr {[lindex $rl 3] + 0.2}] \
        [expr {$zc + $half - 0.1}] [expr {$pad_top - 0.1}]
    set cut_half [expr {min($half, 2.0) - 0.5}]
    paint_rect via5 [expr {$zc - $cut_half}] [expr {[lindex $rl 3] + 0.2}] \
        [expr {$zc + $cut_half}] [expr {$pad_top - 0.1}]
    set vz_low [expr {[lindex $rl 0] - 0.8}]
    set vz_high [expr {$vz_low + 1.0}]
    paint_rect m2 [expr {$zc - $half}] $vz_low [expr {$zc + $half}] [lindex $rl 1]
    paint_stack {via2 via3} [expr {$zc - $half + 0.1}] [expr {$vz_low + 0.1}] [expr {$zc + $half - 0.1}] [expr {$vz_high - 0.1}]

    # Build the vz supply with RZ from the vcc rail and CZ to ground
    set rz [lna_second_resistor RZ $rz_x $top_row $rz_w $rz_l]
    set half [expr {$rz_w / 2.0 - 0.07}]
    paint_rect m2 [expr {$rz_x - $half}] $rail_low [expr {$rz_x + $half}] [lindex $rz 1]
    paint_rect via2 [expr {$rz_x - $half + 0.2}] [expr {$rail_low + 0.2}] [expr {$rz_x + $half - 0.2}] [expr {$rail_high - 0.2}]
    paint_rect m2 [expr {$rz_x - $half}] [lindex $rz 2] [expr {$rz_x - $half + 2.0}] [expr {[lindex $rz 3] + 0.6}]
    paint_stack {via2 via3} [expr {$rz_x - $half + 0.1}] [expr {[lindex $rz 3] - 0.2}] [expr {$rz_x - $half + 1.9}] [expr {[lindex $rz 3] + 0.5}]
    paint_rect m4 [expr {$rz_x - $half}] $vz_low [expr {$rz_x - $half + 2.0}] [expr {[lindex $rz 3] + 0.6}]
    set cz_half [expr {$cz_side / 2.0 + 0.6}]
    set cz_x [expr {$array_right + 5.9 + $cz_half}]
    set cz_y [expr {21.0 + $cz_half}]
    place_device CZ cap_cmim $cz_x $cz_y 0 w $cz_side l $cz_side wmax 0 lmax 0
    set vz_x [expr {$rz_x + $rz_w / 2.0 + 1.5}]
    paint_rect m4 [expr {$zc - 2.0}] $vz_low [expr {$vz_x + 5.0}] $vz_high
    paint_rect via4 [expr {$vz_x + 0.6}] [expr {$vz_low + 0.1}] [expr {$vz_x + 4.4}] [expr {$vz_high - 0.1}]
    paint_rect m5 $vz_x [expr {$vz_low - 0.2}] [expr {$vz_x + 5.0}] [expr {$vz_high + 0.2}]
    paint_rect via5 [expr {$vz_x + 0.8}] [expr {$vz_low - 0.1}] [expr {$vz_x + 4.2}] [expr {$vz_high + 0.1}]
    paint_rect m6 $vz_x [expr {$cz_y + $cz_half - 1.2}] [expr {$vz_x + 5.0}] $top
    label_port vz m6 $vz_x [expr {$top - 1.0}] [expr {$vz_x + 5.0}] $top

    # Drop both MIM bottom plates to the ground rail
    set gnd_right [expr {$cz_x + $cz_half}]
    set strap [expr {$cm2_right - 2.0 * $cm2_half - 3.0}]
    paint_rect m5 $strap 0.3 [expr {$strap + 2.0}] [expr {$ccb2_y - $ccb2_half + 0.2}]
    paint_stack {via1 via2 via3 via4} [expr {$strap + 0.2}] 0.7 [expr {$strap + 1.8}] 2.3
    paint_rect m5 [expr {$gnd_right - 6.0}] 0.3 $gnd_right [expr {$cz_y - $cz_half + 0.2}]
    paint_stack {via1 via2 via3 via4} [expr {$gnd_right - 5.8}] 0.7 [expr {$gnd_right - 0.2}] 2.3
    paint_rect m1 $strap 0.5 $gnd_right 2.5
    label_port gnd m1 [expr {$gnd_right - 5.0}] 0.5 $gnd_right 2.5

    # Cover the resistors with EXTBlock
    extblock_hint {RBD2 RB2 RCB2 RL RZ RSNUB}
}

# Draw lna_buffer in the current Magic session
proc lna_buffer {} {
    read_npn13g2
    load lna_buffer

    # Lay out Q5 as two rows of four, QR closing the lower row
    for {set col 0} {$col < 5} {incr col} {
        set cx($col) [expr {43.35 + 6.7 * $col}]
    }
    for {set row 0} {$row < 2} {incr row} {
        set cy($row) [expr {19.33 + 7.11 * $row}]
    }
    for {set row 0} {$row < 2} {incr row} {
        for {set col 0} {$col < 4} {incr col} {
            place_cell Q5_[expr {$row * 4 + $col}] npn13G2 $cx($col) $cy($row)
        }
    }
    place_cell QR npn13G2 $cx(4) $cy(0)

    # Join emitters, bases and collectors along each row of Q5
    set left $cx(0)
    set right $cx(3)
    for {set row 0} {$row < 2} {incr row} {
        set y $cy($row)
        paint_rect m2 [expr {$left - 0.925}] [expr {$y - 0.785}] [expr {$right + 0.925}] [expr {$y + 0.77}]
        paint_rect m1 [expr {$left - 0.975}] [expr {$y - 2.3}] [expr {$right + 0.975}] [expr {$y - 1.02}]
        paint_rect m1 [expr {$left - 0.925}] [expr {$y + 1.01}] [expr {$right + 0.925}] [expr {$y + 2.3}]
    }

    # Run metal-3 spines up each column: b5 left, e5 centre, c5 right
    for {set col 0} {$col < 4} {incr col} {
        set x $cx($col)
        paint_rect m3 [expr {$x - 2.9}] 13.4 [expr {$x - 1.9}] [expr {$cy(1) - 1.4}]
        paint_rect m3 [expr {$x - 0.6}] [expr {$cy(0) - 0.7}] [expr {$x + 0.6}] [expr {$cy(1) + 0.7}]
        paint_rect m3 [expr {$x + 1.9}] [expr {$cy(0) + 1.4}] [expr {$x + 2.9}] 32.5
        for {set row 0} {$row < 2} {incr row} {
            set y $cy($row)
            paint_stack {via1 via2} [expr {$x - 2.8}] [expr {$y - 2.2}] [expr {$x - 2.0}] [expr {$y - 1.4}]
            paint_rect via2 [expr {$x - 0.5}] [expr {$y - 0.6}] [expr {$x + 0.5}] [expr {$y + 0.6}]
            paint_stack {via1 via2} [expr {$x + 2.0}] [expr {$y + 1.4}] [expr {$x + 2.8}] [expr {$y + 2.2}]
        }
    }

    # Join the spines: b5 below the array, c5 above it, e5 on metal 4 between the rows
    paint_rect m3 [expr {$cx(0) - 2.9}] 13.4 71.4 14.6
    paint_rect m3 38.5 31.0 [expr {$cx(3) + 2.9}] 32.5
    paint_rect m4 [expr {$cx(0) - 0.6}] 22.0 76.0 23.8
    for {set col 0} {$col < 4} {incr col} {
        paint_rect via3 [expr {$cx($col) - 0.5}] 22.2 [expr {$cx($col) + 0.5}] 23.6
    }

    # Place RE under the array and take e5 down to its head
    place_device RE rppd 54.9 9.0 0 w 20 l 1.67 bar 0 guard 0
    paint_rect m2 53.9 9.89 55.9 11.0
    paint_stack {via2 via3} 54.1 10.2 55.7 10.85
    paint_rect m4 53.9 10.0 55.9 23.8

    # Ground the foot of RE
    paint_rect m2 44.97 4.0 64.83 8.11

    # Place RC5 over the array, c5 at its foot and vcc at its head
    place_device RC5 rppd 54.9 35.5 0 w 20 l 2.5 bar 0 guard 0
    paint_rect m3 44.97 31.0 64.83 33.7
    paint_rect m2 44.97 33.0 64.83 34.195
    paint_rect via2 45.2 33.1 64.6 33.6
    paint_rect m2 44.97 36.805 64.83 40.0
    paint_rect via2 53.2 38.3 56.8 39.8
    label_port vcc m3 53.0 38.0 57.0 45.2 4

    # Place CC5 left of the array and lift c5 onto its top plate
    place_device CC5 cap_cmim 19.5 24.0 0 w 36 l 36 wmax 0 lmax 0
    paint_stack {via3 via4} 38.6 31.1 39.9 32.4
    paint_rect via5 38.7 31.2 39.8 32.3
    paint_rect m6 37.0 30.6 40.4 32.9

    # Place CB at the lower right, z on its top plate down to the bottom edge
    place_device CB cap_cmim 90.0 11.0 0 w 16.3 l 16.3
    label_port z m6 86.0 0 94.0 3.2 1

    # Bring b5 from the bottom plate of CB to the spine bar
    paint_rect m5 62.0 12.4 81.5 15.6
    paint_stack {via3 via4} 62.6 13.5 64.4 14.5

    # Place COUT at the upper right, e5 on its top plate and rf_out on the right edge
    place_device COUT cap_cmim 90.0 33.0 0 w 23 l 23
    paint_rect via4 74.6 22.1 75.9 23.7
    paint_rect via5 74.7 22.3 75.8 23.5
    paint_rect m6 73.9 21.5 79.0 26.0
    label_port rf_out m5 102.0 30.0 103.0 36.0 2

    # Place RRER and RB5 below QR, RRB along the bottom edge
    place_device RRER rppd 68.0 10.0 0 w 0.5 l 3.5 bar 0 guard 0
    place_device RB5 rppd 71.0 10.0 0 w 0.5 l 1.69 bar 0 guard 0
    place_device RRB rppd 40.5 1.0 90 w 0.5 l 78.5 bar 0 guard 0

    # Tie er from the emitter of QR to the head of RRER, and its foot to ground
    paint_rect m2 67.3 18.6 [expr {$cx(4) - 0.5}] 19.4
    paint_rect m2 67.3 11.8 68.3 19.4
    paint_rect m2 67.7 4.0 68.3 8.1

    # Join b5 to the head of RB5
    paint_rect m2 70.55 10.85 71.45 11.6
    paint_rect m3 70.55 10.85 71.45 14.6
    paint_rect via2 70.65 10.95 71.35 11.5

    # Join ibias: collector of QR, foot of RB5 and the east end of RRB
    set x $cx(4)
    paint_rect m1 [expr {$x - 0.925}] [expr {$cy(0) + 1.01}] [expr {$x + 0.925}] [expr {$cy(0) + 2.3}]
    paint_rect via1 [expr {$x - 0.7}] [expr {$cy(0) + 1.5}] [expr {$x + 0.7}] [expr {$cy(0) + 2.1}]
    paint_rect m2 [expr {$x - 0.8}] [expr {$cy(0) + 1.4}] 74.8 [expr {$cy(0) + 2.2}]
    paint_rect m2 74.0 5.5 74.8 [expr {$cy(0) + 2.2}]
    paint_rect m2 70.8 8.4 74.8 9.1
    paint_rect m2 74.0 5.5 80.4 6.1
    label_port ibias m2 79.6 0 80.4 6.1 3

    # Take br from the west end of RRB back to the base of QR
    paint_rect m2 0.7 0.6 1.3 1.4
    paint_rect via2 0.8 0.7 1.2 1.3
    paint_rect m3 0.7 0.6 76.8 1.4
    paint_rect m3 76.0 0.6 76.8 17.7
    paint_rect m1 [expr {$x - 0.975}] 16.9 [expr {$x + 0.975}] [expr {$cy(0) - 1.02}]
    paint_stack {via1 via2} [expr {$x - 0.6}] 17.0 [expr {$x + 0.7}] 17.6
    paint_rect m3 [expr {$x - 0.7}] 16.9 76.8 17.7

    # Run the ground rail along the bottom, with a substrate tap
    paint_rect m1 0 3.0 78.0 5.0
    paint_rect m2 0 3.0 78.0 5.0
    paint_rect psd 40.0 3.2 66.0 4.8
    paint_rect psc 40.25 3.45 65.75 4.55
    label_port gnd m2 0 3.0 0.6 5.0 5

    # Drop the bottom plate of CC5 to the rail
    paint_rect m5 2.0 3.0 36.0 5.6
    paint_stack {via1 via2 via3 via4} 2.2 3.2 35.8 4.8

    # Cover the resistors with EXTBlock
    extblock_hint {RE RC5 RRER RB5 RRB}
}

# Draw the cell named by CELL and write its GDS
set cell $::env(CELL)
drc off
units microns
snap internal

if {[catch {$cell} message]} {
    puts stderr "$cell: $message"
    exit 1
}

load $cell
file mkdir build/gds
gds write build/gds/$cell.gds
quit -noprompt
