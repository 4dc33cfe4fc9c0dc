# Output buffer layout

source [file join [file dirname [info script]] common.tcl]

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
    place_device RC5 rppd 54.9 36.0 0 w 20 l 3.5 bar 0 guard 0
    paint_rect m3 44.97 31.0 64.83 33.7
    paint_rect m2 44.97 33.0 64.83 34.195
    paint_rect via2 45.2 33.1 64.6 33.6
    paint_rect m2 44.97 37.805 64.83 40.0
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
    place_device RRER rppd 68.0 10.0 0 w 0.5 l 3.3 bar 0 guard 0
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

write_block lna_buffer
