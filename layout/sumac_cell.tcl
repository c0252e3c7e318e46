# SUMAC 7T bit cell, drawn once for every write-gate width

# Rows are stepped at this pitch, with VSS on the cell's lower edge and VDD on its upper edge
set sumac_row_pitch 2.75

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Contact cuts of a row, with local interconnect 0.08 past both ends
proc contact_row {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect li [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
}

# Draws the cell NAME with a write nfet WIDTH um wide and returns the cell's width in um.
# Grading widens the write pfet by the same step as the nfet, so it stays 0.42 um wider.
proc sumac_cell {name width} {
    global sumac_row_pitch
    set height $sumac_row_pitch
    set nfet_width $width
    set pfet_width [expr {$width + 0.42}]

    magic::load $name -silent
    box values 0 0 0 0
    select top cell
    erase *

    # Write gate on the left, gates across the rows so that grading widens the cell
    set gate_x 0.55
    set nfet_x2 [expr {$gate_x + $nfet_width}]
    set pfet_x2 [expr {$gate_x + $pfet_width}]
    rect ndiff $gate_x 0.395 $nfet_x2 1.115
    rect pdiff $gate_x 1.635 $pfet_x2 2.355
    contact_row ndc [expr {$gate_x + 0.06}] 0.455 [expr {$nfet_x2 - 0.06}] 0.625
    contact_row ndc [expr {$gate_x + 0.06}] 0.885 [expr {$nfet_x2 - 0.06}] 1.055
    contact_row pdc [expr {$gate_x + 0.06}] 1.695 [expr {$pfet_x2 - 0.06}] 1.865
    contact_row pdc [expr {$gate_x + 0.06}] 2.125 [expr {$pfet_x2 - 0.06}] 2.295
    rect poly 0.44 0.68 [expr {$nfet_x2 + 0.13}] 0.83
    rect poly 0.44 1.92 [expr {$pfet_x2 + 0.13}] 2.07

    # WWL and WWLB gate contacts at the cell's left edge
    rect poly 0.065 0.62 0.44 0.89
    rect pc 0.145 0.67 0.315 0.84
    rect li 0.145 0.59 0.315 0.98
    rect mcon 0.145 0.81 0.315 0.98
    rect poly 0.065 1.86 0.44 2.13
    rect pc 0.145 1.91 0.315 2.08
    rect li 0.145 1.83 0.315 2.16
    rect mcon 0.145 1.95 0.315 2.12

    # WBL between the two write devices, up to its bitline
    rect li 0.61 0.885 0.78 1.865
    rect mcon 0.61 1.565 0.78 1.735
    rect m1 0.50 1.52 0.89 1.78
    rect via1 0.565 1.52 0.825 1.78

    # Q spine: both write devices and the left ends of the inverter rows
    set spine [expr {$pfet_x2 + 0.33}]
    rect li [expr {$gate_x - 0.02}] 0.455 [expr {$spine + 0.17}] 0.625
    rect li [expr {$gate_x - 0.02}] 2.125 [expr {$spine + 0.17}] 2.295
    rect li $spine 0.455 [expr {$spine + 0.17}] 2.295

    # Inverter rows: weak pair on one 4 um gate, then the standard inverter and the read nfet
    set supply_x [expr {$spine + 4.28}]
    set q_gate [expr {$spine + 4.555}]
    set width_cell [expr {$q_gate + 1.26}]
    rect ndiff [expr {$spine - 0.06}] 0.395 [expr {$q_gate + 1.125}] 0.815
    rect ndiff [expr {$spine + 4.30}] 0.395 [expr {$q_gate + 0.415}] 1.235
    rect pdiff [expr {$spine - 0.06}] 1.935 [expr {$q_gate + 0.785}] 2.355
    rect ndc $spine 0.52 [expr {$spine + 0.17}] 0.69
    rect pdc $spine 2.06 [expr {$spine + 0.17}] 2.23
    rect li $spine 0.52 [expr {$spine + 0.25}] 0.69
    rect li $spine 2.06 [expr {$spine + 0.25}] 2.23
    rect poly [expr {$spine + 0.225}] 0.265 [expr {$spine + 4.225}] 2.485

    # QB gate contact on the long gate, QB from both inverter outputs
    set qb_x [expr {$spine + 3.5}]
    rect pc $qb_x 1.05 [expr {$qb_x + 0.17}] 1.22
    rect li [expr {$qb_x - 0.08}] 1.05 [expr {$q_gate + 0.50}] 1.22
    rect ndc [expr {$q_gate + 0.205}] 0.52 [expr {$q_gate + 0.375}] 0.69
    rect li [expr {$q_gate + 0.205}] 0.44 [expr {$q_gate + 0.50}] 0.77
    rect pdc [expr {$q_gate + 0.555}] 2.06 [expr {$q_gate + 0.725}] 2.23
    rect li [expr {$q_gate + 0.33}] 2.06 [expr {$q_gate + 0.805}] 2.23
    rect li [expr {$q_gate + 0.33}] 0.44 [expr {$q_gate + 0.50}] 2.23

    # Q gate: 0.15 um over the nfet, 0.5 um over the pfet
    rect poly $q_gate 0.265 [expr {$q_gate + 0.15}] 1.805
    rect poly $q_gate 1.805 [expr {$q_gate + 0.5}] 2.485
    rect poly [expr {$q_gate - 0.06}] 1.42 [expr {$q_gate + 0.21}] 1.805
    rect pc [expr {$q_gate - 0.01}] 1.50 [expr {$q_gate + 0.16}] 1.67
    rect li [expr {$q_gate - 0.01}] 1.42 [expr {$q_gate + 0.16}] 1.75
    rect li $spine 1.50 [expr {$q_gate + 0.16}] 1.67

    # Supply contacts between the two gates
    rect ndc $supply_x 0.52 [expr {$supply_x + 0.17}] 0.69
    rect li $supply_x -0.085 [expr {$supply_x + 0.17}] 0.77
    rect pdc $supply_x 2.06 [expr {$supply_x + 0.17}] 2.23
    rect li $supply_x 1.98 [expr {$supply_x + 0.17}] [expr {$height + 0.085}]

    # Read nfet, RWL contact above it, RBL up to its bitline
    rect poly [expr {$q_gate + 0.49}] 0.265 [expr {$q_gate + 0.84}] 1.0
    rect poly [expr {$q_gate + 0.62}] 0.97 [expr {$q_gate + 0.89}] 1.30
    rect pc [expr {$q_gate + 0.67}] 1.05 [expr {$q_gate + 0.84}] 1.22
    rect li [expr {$q_gate + 0.67}] 0.97 [expr {$q_gate + 0.84}] 1.35
    rect mcon [expr {$q_gate + 0.67}] 1.18 [expr {$q_gate + 0.84}] 1.35
    rect ndc [expr {$q_gate + 0.895}] 0.52 [expr {$q_gate + 1.065}] 0.69
    rect li [expr {$q_gate + 0.895}] 0.44 [expr {$q_gate + 1.065}] 0.77
    rect mcon [expr {$q_gate + 0.895}] 0.44 [expr {$q_gate + 1.065}] 0.61
    rect m1 [expr {$q_gate + 0.82}] 0.38 [expr {$q_gate + 1.14}] 0.64
    rect via1 [expr {$q_gate + 0.85}] 0.38 [expr {$q_gate + 1.11}] 0.64

    # Bitlines on metal 2
    rect m2 0.565 0 0.825 $height
    rect m2 [expr {$q_gate + 0.85}] 0 [expr {$q_gate + 1.11}] $height

    # Wordlines on metal 1
    rect m1 0 0.78 $width_cell 1.01
    rect m1 0 1.15 $width_cell 1.38
    rect m1 0 1.92 $width_cell 2.15

    # Well, taps and rails, shared with the mirrored neighbour rows
    rect nwell 0 1.6 $width_cell [expr {$height + 0.305}]
    rect nwell 0 1.455 [expr {$spine + 2.0}] 1.6
    rect psd 0 -0.125 $width_cell 0.125
    rect nsd 0.18 [expr {$height - 0.125}] [expr {$width_cell - 0.18}] [expr {$height + 0.125}]
    rect li 0 -0.085 $width_cell 0.085
    rect li 0 [expr {$height - 0.085}] $width_cell [expr {$height + 0.085}]
    for {set x 0.30} {$x + 0.47 <= $width_cell} {set x [expr {$x + 0.68}]} {
        rect psc $x -0.085 [expr {$x + 0.17}] 0.085
        rect nsc $x [expr {$height - 0.085}] [expr {$x + 0.17}] [expr {$height + 0.085}]
        rect mcon $x -0.085 [expr {$x + 0.17}] 0.085
        rect mcon $x [expr {$height - 0.085}] [expr {$x + 0.17}] [expr {$height + 0.085}]
    }
    rect m1 0 -0.24 $width_cell 0.24
    rect m1 0 [expr {$height - 0.24}] $width_cell [expr {$height + 0.24}]

    save $name
    return $width_cell
}

# Steps the cells of COLUMNS (names, left to right) into ROWS rows of the edit cell, odd rows
# mirrored, and returns the row width
proc sumac_rows {columns rows widths} {
    global sumac_row_pitch
    set x 0
    foreach cell $columns {
        for {set row 0} {$row < $rows} {incr row} {
            if {$row % 2 == 0} {
                getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum [expr {$row * $sumac_row_pitch}]]
            } else {
                getcell $cell v child 0 0 parent [format %.3fum $x] [format %.3fum [expr {($row + 1) * $sumac_row_pitch}]]
            }
        }
        set x [expr {$x + [dict get $widths $cell]}]
    }
    return $x
}

# Wordline tracks of a row, in the cell's own coordinates
set sumac_tracks {WWL {0.78 1.01} RWL {1.15 1.38} WWLB {1.92 2.15}}

# Track of wordline NAME in ROW, in the block's coordinates
proc sumac_track {name row} {
    global sumac_row_pitch sumac_tracks
    lassign [dict get $sumac_tracks $name] y1 y2
    if {$row % 2 == 0} {
        set base [expr {$row * $sumac_row_pitch}]
        return [list [expr {$base + $y1}] [expr {$base + $y2}]]
    }
    set base [expr {($row + 1) * $sumac_row_pitch}]
    return [list [expr {$base - $y2}] [expr {$base - $y1}]]
}

# Port label on LAYER over a box
proc port_label {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# Supply straps on metal 2 at X (VSS) and X + 0.6 (VDD), joined to every row's rails
proc sumac_straps {x rows from to} {
    global sumac_row_pitch
    set top [expr {$rows * $sumac_row_pitch}]
    rect m2 $x -0.24 [expr {$x + 0.4}] [expr {$top + 0.24}]
    rect m2 [expr {$x + 0.6}] -0.24 [expr {$x + 1.0}] [expr {$top + 0.24}]
    for {set edge 0} {$edge <= $rows} {incr edge} {
        set y [expr {$edge * $sumac_row_pitch}]
        rect m1 $from [expr {$y - 0.24}] $to [expr {$y + 0.24}]
        set via [expr {$edge % 2 == 0 ? $x + 0.07 : $x + 0.67}]
        rect via1 $via [expr {$y - 0.13}] [expr {$via + 0.26}] [expr {$y + 0.13}]
    }
    port_label VSS m2 $x 0 [expr {$x + 0.4}] 0.4
    port_label VDD m2 [expr {$x + 0.6}] 0 [expr {$x + 1.0}] 0.4
}
