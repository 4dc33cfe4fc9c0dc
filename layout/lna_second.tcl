# Second stage layout

source [file join [file dirname [info script]] common.tcl]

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
    set rl_w 2.0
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

    # Join the y spines with a metal-4 bar between Q3 and Q4, run on left to the clamp QC3
    paint_rect m4 41.0 [expr {$edge(4) - 0.5}] [expr {$cx(5) + 2.5}] [expr {$edge(4) + 0.5}]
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

    # Place the clamp QC3 as two units left of Q3 over CM2, a VBE multiplier: collectors up to the
    # y bar, emitters across to the first e3 finger, bases (bc) on one bar out to RC1, RC2 and CC1
    set clamp_x 43.0
    set clamp_y 20.0
    set clamp_b [expr {$clamp_x - 6.7}]
    place_cell QC3_0 npn13G2 $clamp_x $clamp_y
    place_cell QC3_1 npn13G2 $clamp_b $clamp_y
    paint_rect m1 24.98 [expr {$clamp_y - 1.26}] [expr {$clamp_x - 0.9}] [expr {$clamp_y - 1.02}]
    paint_rect m1 [expr {$clamp_b - 2.0}] [expr {$clamp_y + 1.01}] [expr {$clamp_x + 0.9}] [expr {$clamp_y + 2.4}]
    paint_stack {via1 via2 via3} 41.1 [expr {$clamp_y + 1.5}] 42.0 [expr {$clamp_y + 2.3}]
    paint_rect m4 41.0 [expr {$clamp_y + 1.5}] 42.0 [expr {$edge(4) + 0.5}]
    paint_rect m2 $clamp_b [expr {$clamp_y - 0.5}] $clamp_x [expr {$clamp_y + 0.5}]
    paint_stack {via2 via3 via4} [expr {$clamp_x - 0.7}] [expr {$clamp_y - 0.6}] [expr {$clamp_x + 0.7}] [expr {$clamp_y + 0.6}]
    paint_rect m5 [expr {$clamp_x - 0.8}] [expr {$clamp_y - 0.7}] [expr {$clamp_x + 0.8}] [expr {$clamp_y + 2.5}]
    paint_rect m5 [expr {$clamp_x - 0.8}] [expr {$clamp_y + 1.5}] [expr {$cx(0)}] [expr {$clamp_y + 2.5}]

    # RC2 from bc down to the ground rail
    set rc2 [lna_second_resistor RC2 30.5 10.5 0.5 19]
    paint_rect m1 30.2 [expr {$clamp_y - 1.26}] 30.8 [lindex $rc2 3]
    paint_rect m1 30.2 0.5 36.3 1.0
    paint_rect m1 30.2 0.5 30.8 [lindex $rc2 1]
    paint_rect m2 30.2 [lindex $rc2 0] 30.8 [expr {[lindex $rc2 1] + 0.05}]
    paint_rect m2 30.2 [expr {[lindex $rc2 2] - 0.05}] 30.8 [lindex $rc2 3]

    # RC1 across from bc to a y riser beside QC3_1, with CC1 beside it: bc on CC1's Metal5 plate,
    # y on its TopMetal1 plate
    place_device RC1 rppd 28.3 23.6 90 w 0.5 l 5.8 bar 0 guard 0
    paint_rect m1 24.98 [expr {$clamp_y - 1.26}] 25.34 23.85
    paint_rect m1 24.98 18.6 25.7 19.3
    paint_rect m2 24.98 23.2 25.34 24.0
    paint_stack {via1 via2 via3 via4} 25.05 18.65 25.65 19.25
    place_device CC1 cap_cmim 27.0 21.0 0 w 4 l 4
    paint_rect m1 31.3 [expr {$clamp_y + 1.01}] [expr {$clamp_b - 1.9}] 24.7
    paint_rect m2 31.25 23.2 33.0 24.1
    paint_stack {via1 via2 via3 via4 via5} 32.0 23.0 32.9 24.0
    paint_rect m5 31.9 22.9 33.0 24.1
    paint_rect m6 26.0 21.5 33.4 24.45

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
    extblock_hint {RBD2 RB2 RCB2 RL RZ RSNUB RC1 RC2}
}

write_block lna_second
