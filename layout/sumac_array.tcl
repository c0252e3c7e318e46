# SUMAC 16 x 16 array of graded cells; the row drivers sit on the left and the write drivers below row 0
source [file join [file dirname [info script]] sumac_cell.tcl]

set rows 16
set columns 16
set bits 8

# Graded cells
set widths {}
for {set bit 0} {$bit < $bits} {incr bit} {
    dict set widths sumac_cell_b$bit [sumac_cell sumac_cell_b$bit [expr {0.42 + 0.21 * $bit}]]
}

magic::load sumac_array -silent
set names {}
for {set column 0} {$column < $columns} {incr column} {
    lappend names sumac_cell_b[expr {$column % $bits}]
}
set row_width [sumac_rows $names $rows $widths]

# Supply straps left of column 0, under which the wordlines run out to the block's edge
set edge -1.3
sumac_straps -1.2 $rows $edge 0
for {set row 0} {$row < $rows} {incr row} {
    foreach name {WWL WWLB RWL} {
        lassign [sumac_track $name $row] y1 y2
        rect m1 $edge $y1 0 $y2
        port_label $name$row m1 $edge $y1 [expr {$edge + 0.2}] $y2
    }
}

# Bitline ports at the lower edge
set x 0
for {set column 0} {$column < $columns} {incr column} {
    set width [dict get $widths [lindex $names $column]]
    port_label WBL$column m2 [expr {$x + 0.565}] 0 [expr {$x + 0.825}] 0.3
    port_label RBL$column m2 [expr {$x + $width - 0.41}] 0 [expr {$x + $width - 0.15}] 0.3
    set x [expr {$x + $width}]
}

save sumac_array
gds write sumac_array.gds
puts "sumac_array: $row_width um of cells, [expr {$row_width - $edge}] x [expr {$rows * $sumac_row_pitch}] um"
quit -noprompt
