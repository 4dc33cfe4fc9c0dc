# Divnotch layout procedures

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

# Draw a block in this Magic session and write its GDS
proc write_block {cell} {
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
}
