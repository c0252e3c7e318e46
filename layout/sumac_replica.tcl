# SUMAC replica column: b0 cells on the array's row pitch and wordline tracks, abutting its far end
source [file join [file dirname [info script]] sumac_cell.tcl]

set rows 16

set widths [dict create sumac_cell_b0 [sumac_cell sumac_cell_b0 0.42]]
magic::load sumac_replica -silent
set row_width [sumac_rows {sumac_cell_b0} $rows $widths]

# Supply straps on the outer side; the wordlines enter from the array at the left edge
set edge [expr {$row_width + 1.3}]
sumac_straps [expr {$row_width + 0.2}] $rows $row_width $edge
for {set row 0} {$row < $rows} {incr row} {
    foreach name {WWL WWLB RWL} {
        lassign [sumac_track $name $row] y1 y2
        port_label $name$row m1 0 $y1 0.1 $y2
    }
}
port_label WBL m2 0.565 0 0.825 0.3
port_label RBL m2 [expr {$row_width - 0.41}] 0 [expr {$row_width - 0.15}] 0.3

save sumac_replica
gds write sumac_replica.gds
puts "sumac_replica: $row_width um of cells, [expr {$edge}] x [expr {$rows * $sumac_row_pitch}] um"
quit -noprompt
