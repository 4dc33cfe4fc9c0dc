# Current reference layout

source [file join [file dirname [info script]] common.tcl]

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

write_block lna_reference
