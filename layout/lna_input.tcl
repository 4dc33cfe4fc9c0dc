# Input stage layout

source [file join [file dirname [info script]] common.tcl]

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

write_block lna_input
