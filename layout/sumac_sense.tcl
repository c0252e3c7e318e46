# SUMAC precharge-and-sense tile, one under each read bitline
source [file join [file dirname [info script]] sumac_cell.tcl]

# Local strip coordinates: u along the strip, v across it (0 at the diffusion's base edge)
proc to_xy {orient x0 y0 u v} {
    if {$orient eq "h"} {return [list [expr {$x0 + $u}] [expr {$y0 + $v}]]}
    return [list [expr {$x0 + $v}] [expr {$y0 + $u}]]
}

proc lrect {orient x0 y0 layer u1 v1 u2 v2} {
    lassign [to_xy $orient $x0 $y0 $u1 $v1] xa ya
    lassign [to_xy $orient $x0 $y0 $u2 $v2] xb yb
    rect $layer [expr {min($xa,$xb)}] [expr {min($ya,$yb)}] [expr {max($xa,$xb)}] [expr {max($ya,$yb)}]
}

# Draws a strip of series devices and returns the u extents of its items.
# ITEMS: {c} contacted region, {u} plain region, {g L W}; an optional last number sets a region's width.
proc fet_strip {kind orient x0 y0 items} {
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set count [llength $items]

    # widths along u
    set spans {}
    set u 0
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {[lindex $item 0] eq "g"} {
            set width [lindex $item 1]
        } else {
            set end [expr {$i == 0 || $i == $count - 1}]
            set sides {}
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {$j >= 0 && $j < $count} {lappend sides [lindex $items $j 2]}
            }
            set stepped [expr {[llength $sides] == 2 && [lindex $sides 0] != [lindex $sides 1]}]
            if {[llength $item] > 1} {
                set width [lindex $item 1]
            } elseif {$end} {
                set width 0.29
            } elseif {$stepped} {
                set width 0.36
            } elseif {[lindex $item 0] eq "c"} {
                set width 0.30
            } else {
                set width 0.27
            }
        }
        lappend spans [list $u [expr {$u + $width}]]
        set u [expr {$u + $width}]
    }

    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        lassign [lindex $spans $i] u1 u2
        if {[lindex $item 0] eq "g"} {
            set height [lindex $item 2]
            # diffusion of this gate: the whole of each neighbouring region unless the neighbour is narrower
            set lo $u1
            set hi $u2
            if {$i > 0} {
                lassign [lindex $spans [expr {$i - 1}]] r1 r2
                set other [lindex $items [expr {$i - 2}] 2]
                set lo [expr {$i > 1 && $other < $height ? $u1 - 0.27 : $r1}]
            }
            if {$i < $count - 1} {
                lassign [lindex $spans [expr {$i + 1}]] r1 r2
                set other [lindex $items [expr {$i + 2}] 2]
                set hi [expr {$i < $count - 2 && $other < $height ? $u2 + 0.27 : $r2}]
            }
            lrect $orient $x0 $y0 $diff $lo 0 $hi $height
            lrect $orient $x0 $y0 poly $u1 -0.13 $u2 [expr {$height + 0.13}]
        } else {
            set heights {}
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {$j >= 0 && $j < $count} {lappend heights [lindex $items $j 2]}
            }
            set low [tcl::mathfunc::min {*}$heights]
            lrect $orient $x0 $y0 $diff $u1 0 $u2 $low
            if {[lindex $item 0] eq "c"} {
                set middle [expr {($u1 + $u2) / 2.0}]
                lrect $orient $x0 $y0 $cont [expr {$middle - 0.085}] 0.06 [expr {$middle + 0.085}] [expr {$low - 0.06}]
                lrect $orient $x0 $y0 li [expr {$middle - 0.085}] -0.02 [expr {$middle + 0.085}] [expr {$low + 0.02}]
            }
        }
    }
    return $spans
}

# Centre of item I of a strip, in u
proc mid {spans i} {
    lassign [lindex $spans $i] u1 u2
    return [expr {($u1 + $u2) / 2.0}]
}

# Poly contact at the end of gate I on SIDE (lo: v < 0, hi: v > W); returns its centre in x y
proc gate_pad {kind orient x0 y0 spans i height side {gap 0}} {
    set distance [expr {($kind eq "n" ? 0.19 : 0.235) + $gap}]
    lassign [lindex $spans $i] g1 g2
    set middle [expr {($g1 + $g2) / 2.0}]
    if {$side eq "lo"} {
        set c1 [expr {-$distance - 0.17}]
        set c2 [expr {-$distance}]
        lrect $orient $x0 $y0 poly $g1 [expr {$c1 - 0.08}] $g2 -0.13
    } else {
        set c1 [expr {$height + $distance}]
        set c2 [expr {$c1 + 0.17}]
        lrect $orient $x0 $y0 poly $g1 [expr {$height + 0.13}] $g2 [expr {$c2 + 0.08}]
    }
    lrect $orient $x0 $y0 poly [expr {$middle - 0.135}] [expr {$c1 - 0.08}] [expr {$middle + 0.135}] [expr {$c2 + 0.08}]
    lrect $orient $x0 $y0 pc [expr {$middle - 0.085}] $c1 [expr {$middle + 0.085}] $c2
    lrect $orient $x0 $y0 li [expr {$middle - 0.165}] $c1 [expr {$middle + 0.165}] $c2
    return [to_xy $orient $x0 $y0 $middle [expr {($c1 + $c2) / 2.0}]]
}


proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# Via 1 with its landings; each landing is long along x or y
proc via {x y {first x} {second y}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {m1 m2} along [list $first $second] {
        if {$along eq "x"} {
            rect $layer [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        } else {
            rect $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        }
    }
}

# Wire of WIDTH on LAYER along a straight line
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1,$x2) - $half}] [expr {min($y1,$y2) - $half}] [expr {max($x1,$x2) + $half}] [expr {max($y1,$y2) + $half}]
}

# Poly contact on a vertical gate column
proc pad_at {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# Supply rail on metal 1 over a row of taps, with the taps' implants inside X1 to X2
proc rail {kind y x1 x2} {
    rect m1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    if {$kind eq "n"} {
        rect nsd [expr {$x1 + 0.18}] [expr {$y - 0.125}] [expr {$x2 - 0.18}] [expr {$y + 0.125}]
        set cut nsc
    } else {
        rect psd [expr {$x1 + 0.13}] [expr {$y - 0.125}] [expr {$x2 - 0.13}] [expr {$y + 0.125}]
        set cut psc
    }
    for {set x [expr {$x1 + 0.30}]} {$x + 0.47 <= $x2} {set x [expr {$x + 0.68}]} {
        rect $cut $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
        rect mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
}

# Via 2 with its landings
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

magic::load sumac_sense -silent
box values 0 0 0 0
select top cell
erase *
erase labels

set tw 7.4

# Logic: buffers, SR latch and output driver between the VDD rail at y = 0 and VSS at 4.7
set yp 0.395
set yn 3.3
set vss_b 4.7
set low 1.555
set high 3.025

fet_strip p h 0.6 $yp {c {g 0.15 0.42} c {g 0.15 0.42} c}
fet_strip n h 0.6 $yn {c {g 0.15 0.42} c {g 0.15 0.42} c}
fet_strip p h 2.5 $yp {c {g 0.15 0.84} {u 0.30} {g 0.15 0.84} {c 0.85} {g 0.15 0.84} {u 0.30} {g 0.15 0.84} c}
fet_strip n h 2.5 $yn {c {g 0.15 0.42} c {g 0.15 0.42} c}
fet_strip n h 3.95 $yn {c {g 0.15 0.42} c {g 0.15 0.42} c}
fet_strip p h 5.5 $yp {c {g 0.15 2.0} c}
fet_strip n h 5.5 $yn {c {g 0.15 1.0} c}

foreach {x1 y} [list 0.89 $high 1.34 $low 2.79 $high 3.24 $low 4.24 $low 4.69 $high 5.79 2.715] {
    rect poly $x1 $yp [expr {$x1 + 0.15}] $yn
    pad_at [expr {$x1 + 0.075}] $y
}

# S, from both buffer outputs to the S gate
rect li 0.30 0.375 0.83 0.835
rect li 0.30 3.28 0.83 3.74
mcon 0.415 0.605
mcon 0.415 3.51
wire m1 0.23 0.415 0.605 0.415 3.51
mcon 0.415 1.95
wire li 0.17 0.415 1.95 4.315 1.95
wire li 0.17 4.315 1.95 4.315 $low

# R, from both buffer outputs to the R gate
rect li 1.55 0.375 2.06 0.835
rect li 1.55 3.28 2.06 3.74
mcon 1.945 0.605
mcon 1.945 3.51
wire m1 0.23 1.945 0.605 1.945 3.51
mcon 1.945 $low
wire li 0.17 1.945 $low 3.315 $low

# Q
mcon 2.645 1.0
mcon 2.645 3.51
wire m1 0.23 2.645 1.0 2.645 3.51
mcon 3.535 3.51
wire m1 0.23 3.535 3.51 3.535 2.3
wire m1 0.23 3.535 2.3 2.645 2.3
rect li 4.45 2.94 4.93 3.11
mcon 4.535 $high
wire m1 0.23 4.535 $high 4.535 2.45
via 4.535 2.45
via 3.535 2.45
wire m2 0.26 3.535 2.45 4.535 2.45

# QB
mcon 4.985 1.0
mcon 4.985 3.51
wire m1 0.23 4.985 1.0 4.985 3.51
mcon 4.095 3.51
wire m1 0.23 4.095 3.51 4.095 2.0
wire m1 0.23 4.095 2.0 4.985 2.0
rect li 2.70 2.94 3.185 3.11
mcon 3.10 $high
via 3.10 $high
via 4.985 $high
wire m2 0.26 3.10 $high 4.985 $high
mcon 5.865 2.715
wire m1 0.23 4.985 2.715 5.865 2.715
rect m1 4.87 2.6 5.145 3.155

# DOUT
rect li 6.00 0.375 6.55 2.415
rect li 6.00 3.28 6.55 4.32
mcon 6.435 1.4
mcon 6.435 3.8
wire m1 0.23 6.435 1.4 6.435 3.8

# logic supplies
foreach x {1.19 3.815 5.645} {wire li 0.17 $x 0 $x 0.6}
foreach x {1.19 3.09 4.54 5.645} {wire li 0.17 $x 3.5 $x $vss_b}

# StrongARM outputs into the buffer gates
mcon 0.965 $high
via 0.965 $high
mcon 1.415 $low
via 1.415 $low

rail n 0 0 $tw
rail p $vss_b 0 $tw
rect nwell 0 -0.305 $tw 2.575

# Dummy read stack and tail switch above the VSS rail
set y3 5.095
fet_strip n h 1.40 $y3 {c {g 0.35 0.42} u {g 0.15 0.84} u {g 0.9 0.42} u {g 0.15 0.84} c}
fet_strip n h 4.90 $y3 {c {g 0.15 1.0} c}
foreach {x1 x2 height} {1.69 2.04 0.42 2.40 2.55 0.84 2.91 3.81 0.42 4.17 4.32 0.84} {
    rect poly $x1 [expr {$y3 + $height}] $x2 6.13
    pad_at [expr {($x1 + $x2) / 2.0}] 6.215
}
wire li 0.17 4.465 $vss_b 4.465 5.3
wire li 0.17 5.485 $vss_b 5.485 5.6

# DRWL on the dummy stack's top gate
mcon 1.945 6.215
rect m1 1.83 6.07 2.06 6.45

# VDD on the dummy stack's lower gates
wire li 0.17 2.475 6.215 4.245 6.215
mcon 3.36 6.215
via 3.36 6.215 x x
wire m2 0.26 1.145 6.215 3.36 6.215
via2 1.145 6.215

# SAE into the tail switch
rect poly 5.19 [expr {$y3 + 1.0}] 5.34 6.37
pad_at 5.265 6.37
mcon 5.265 6.37
wire m1 0.23 5.265 6.37 6.55 6.37
via 6.55 6.37 x x
via2 6.55 6.37

# TAIL from the tail switch
mcon 5.045 5.595
wire m1 0.26 4.90 5.595 5.045 5.595
via 4.90 5.595

# DRBL from the dummy stack up its track
mcon 1.545 5.305

# Junctions of the 15 other read drains on DRBL: one off device of their total width
set ym 6.7
set m6 [fet_strip n v 0.3 $ym {c {g 0.35 6.3} c}]
gate_pad n v 0.3 $ym $m6 1 6.3 hi
rect li 6.79 7.0 6.96 7.57
rect li 6.4 7.4 6.96 7.57
mcon 1.545 6.845
mcon 6.4 6.845
wire m1 0.26 6.4 6.845 7.0 6.845
via 7.0 6.845

# StrongARM nfets: input pair and nfet latch pair as A B B A in two mirrored halves.
# Each half ends in a dummy at either end, gate and outer diffusion on VSS, so that each output
# keeps only the junction that it shares with its latch nfet.
set xn 2.95
set yn2 8.42
set vss_a 8.025
set half_one {c {g 0.25 1.0} c {g 0.25 1.0} c {g 1 1.5} c {g 1 1.5} c {g 0.25 1.0} c {g 0.25 1.0} c}
set spans [fet_strip n v $xn $yn2 $half_one]
set yn3 [expr {$yn2 + 5.47}]
fet_strip n v $xn $yn3 $half_one
set strip_top [expr {$yn3 + 5.20}]
rail p $vss_a 1.83 $tw
wire li 0.17 3.0 7.4 3.0 $vss_a
wire li 0.17 7.25 $vss_b 7.25 $vss_a

# Gate tracks on metal 1 at the left: OUTD, OUTR, VSS, DRBL, VSS, RBL; the shields keep
# the outputs' swing off DRBL
set track [dict create RBL 2.345 DRBL 1.545 OUTR 0.745 OUTD 0.2 VSS 1.945]
foreach base [list $yn2 $yn3] gates {
    {1 VSS 3 OUTD 5 RBL 7 DRBL 9 OUTR 11 VSS}
    {1 VSS 3 OUTR 5 DRBL 7 RBL 9 OUTD 11 VSS}
} {
    foreach {index net} $gates {
        lassign [gate_pad n v $xn $base $spans $index [lindex $half_one $index 2] lo] x y
        set tx [dict get $track $net]
        wire li 0.17 $tx $y $x $y
        mcon $tx $y
    }
}

# VSS shields on both sides of DRBL, tied to the off device's source
mcon 1.145 7.485
mcon 1.945 7.485
wire m1 0.23 1.145 5.2 1.145 $strip_top
wire m1 0.23 1.945 7.485 1.945 $strip_top

set y_join [expr {$yn3 + [mid $spans 3]}]
set y_v 19.975
set y_sae 19.925
set y_outd 20.425
set y_pad 20.855
set yp1 21.175
set top 22.325
wire m1 0.23 2.345 [expr {$yn2 + [mid $spans 5]}] 2.345 $y_v
wire m1 0.23 1.545 5.305 1.545 $y_v
wire m1 0.23 0.745 5.4 0.745 $y_join
wire m1 0.23 0.2 5.4 0.2 $y_outd

# Drain and source tracks on metal 2 at the right, in mirror order: OUTR, X1, TAIL, X2, OUTD.
# The dummies' outer ends go on metal 1 to a VSS spine beyond the tracks.
set right [dict create OUTR 4.10 X1 4.50 TAIL 4.90 X2 5.30 OUTD 5.70]
set x_spine 6.35
foreach base [list $yn2 $yn3] contacts {
    {0 VSS 2 OUTR 4 X1 6 TAIL 8 X2 10 OUTD 12 VSS}
    {0 VSS 2 OUTD 4 X2 6 TAIL 8 X1 10 OUTR 12 VSS}
} {
    foreach {index net} $contacts {
        set y [expr {$base + [mid $spans $index]}]
        mcon [expr {$xn + 0.635}] $y
        if {$net eq "VSS"} {
            rect m1 [expr {$xn + 0.49}] [expr {$y - 0.13}] [expr {$x_spine + 0.115}] [expr {$y + 0.13}]
            continue
        }
        set tx [dict get $right $net]
        set end [expr {$tx + 0.16}]
        if {$net eq "X1"} {set end 5.30}
        rect m1 [expr {$xn + 0.49}] [expr {$y - 0.13}] $end [expr {$y + 0.13}]
        via $tx $y
    }
}
wire m1 0.23 $x_spine $vss_a $x_spine [expr {$yn3 + [mid $spans 12]}]

# X1 and X2 over the same length; each output's drain track runs from its lowest drain
set y_first [expr {$yn2 + [mid $spans 4]}]
set y_last [expr {$yn3 + [mid $spans 8]}]
wire m2 0.26 4.50 $y_first 4.50 $y_last
wire m2 0.26 5.30 $y_first 5.30 $y_last
wire m2 0.26 4.10 [expr {$yn2 + [mid $spans 2]}] 4.10 $y_pad
wire m2 0.26 5.70 [expr {$yn2 + [mid $spans 10]}] 5.70 $y_outd
wire m2 0.26 4.90 5.595 4.90 [expr {$yn3 + [mid $spans 6]}]

# SAE on metal 3 at the tile's edge, away from the bitlines and the StrongARM's nodes
rect m3 6.385 6.205 6.715 8.0
rect m3 6.385 7.67 7.215 8.0
rect m3 6.885 7.67 7.215 [expr {$y_sae + 0.165}]

# Gate tracks onto the logic and onto the StrongARM pfets
via 0.2 5.4 y y
via 0.745 5.4 y y
wire m2 0.26 0.2 5.4 0.2 3.6
wire m2 0.26 0.2 3.6 0.965 3.6
wire m2 0.26 0.965 3.6 0.965 $high
wire m2 0.26 0.745 5.4 0.745 4.05
wire m2 0.26 0.745 4.05 1.415 4.05
wire m2 0.26 1.415 4.05 1.415 $low
# OUTR's gate track joins its drain track at its last latch gate
via 0.745 $y_join y x
wire m2 0.26 0.745 $y_join 4.10 $y_join
via 2.345 $y_v y y
via 1.545 $y_v y y

# StrongARM pfets: resets, latch pair and dummy ends in one strip; precharge pfets beside it
fet_strip p h 3.4 $yp1 {c {g 0.15 0.42} c {g 0.15 0.42} {c 0.45} {g 0.15 0.42} {c 0.45} {g 0.15 0.42} {c 0.45} {g 0.15 0.42} c {g 0.15 0.42} c}
set y_hi [expr {$yp1 + 0.42 + 0.235 + 0.085}]
foreach {x side} {3.765 hi 4.215 lo 4.815 lo 5.415 lo 6.015 lo 6.465 hi} {
    if {$side eq "lo"} {
        rect poly [expr {$x - 0.075}] $y_pad [expr {$x + 0.075}] $yp1
        pad_at $x $y_pad
    } else {
        rect poly [expr {$x - 0.075}] [expr {$yp1 + 0.42}] [expr {$x + 0.075}] $y_hi
        pad_at $x $y_hi
    }
}
set y_c [expr {$yp1 + 0.21}]
set y_li [expr {$yp1 + 0.35}]
rect li 3.46 $y_li 4.075 $top
rect li 5.03 $y_li 5.20 $top
rect li 6.155 $y_li 6.77 $top

# OUTR: drain of M12 and M14, gate of M13
mcon 4.515 $y_c
wire m1 0.23 4.515 $y_c 4.515 $y_pad
wire m1 0.29 4.10 $y_pad 5.415 $y_pad
mcon 5.415 $y_pad
via 4.10 $y_pad

# OUTD: drain of M13 and M15, gate of M12, and the gate track from the StrongARM nfets
mcon 5.715 $y_c
wire m1 0.23 5.715 $y_c 6.4 $y_c
wire m1 0.23 6.4 $y_c 6.4 $y_outd
wire m1 0.23 0.2 $y_outd 6.4 $y_outd
wire li 0.17 4.815 $y_pad 4.815 $y_outd
mcon 4.815 $y_outd
via 5.70 $y_outd

# SAE on both reset gates
wire li 0.17 4.215 $y_pad 4.215 $y_sae
wire li 0.17 6.015 $y_pad 6.015 $y_sae
wire li 0.17 4.215 $y_sae 7.05 $y_sae
mcon 7.05 $y_sae
via 7.05 $y_sae x x
via2 7.05 $y_sae

# Precharge pfets, both gates on one PREB contact
fet_strip p h 1.40 $yp1 {c {g 0.15 0.42} c {g 0.15 0.42} c}
rect poly 1.69 [expr {$yp1 - 0.28}] 2.29 [expr {$yp1 - 0.13}]
pad_at 1.99 $y_pad
mcon 1.99 $y_pad
rect m1 1.875 [expr {$y_pad - 0.145}] 2.105 [expr {$y_pad + 0.22}]
wire li 0.17 1.99 $y_li 1.99 $top

mcon 1.545 $y_c
via 1.545 $y_c y y
wire m2 0.26 1.545 $y_v 1.545 $y_c
mcon 2.435 $y_c
via 2.435 $y_c y y
set y_jog [expr {$y_v + 0.25}]
wire m2 0.26 2.345 $y_v 2.345 $y_jog
wire m2 0.26 2.345 $y_jog 2.435 $y_jog
wire m2 0.26 2.435 $y_jog 2.435 [expr {$top + 0.175}]

rail n $top 0 $tw
rect nwell 0 19.775 $tw [expr {$top + 0.305}]

# VDD rails joined by a strap on metal 3
via 1.145 0 x y
via2 1.145 0
via 1.145 $top x y
via2 1.145 $top
rect m3 0.98 -0.165 1.31 [expr {$top + 0.165}]

# Dummy read bitline: metal 2 fingers between VDD fingers over metal 1 crossings, as a read bitline
# runs between its neighbours over the wordlines; the finger count sets its capacitance.
set fingers 5
set start 1.73
set y_finger -0.6
set last [expr {$y_finger - 0.56 * 2 * $fingers}]
for {set i 0} {$i <= 2 * $fingers} {incr i} {
    set y [expr {$y_finger - 0.56 * $i}]
    if {$i % 2 == 0} {
        wire m2 0.26 0.2 $y 6.57 $y
    } else {
        wire m2 0.26 $start $y 7.0 $y
    }
}
wire m2 0.26 0.2 $y_finger 0.2 $last
via 0.2 0 x y
wire m2 0.26 0.2 0 0.2 $y_finger
wire m2 0.26 7.0 [expr {$last + 0.56}] 7.0 6.845
for {set x 0.6} {$x < 6.6} {set x [expr {$x + 0.92}]} {
    rect m1 $x [expr {$last - 0.13}] [expr {$x + 0.23}] 0
}

# Ports
port_label RBL m2 2.305 $top 2.565 [expr {$top + 0.305}]
port_label DRBL m2 6.87 1.0 7.13 1.5
port_label DRWL m1 1.83 6.07 2.06 6.36
port_label PREB m1 1.875 [expr {$y_pad - 0.145}] 2.105 [expr {$y_pad + 0.145}]
port_label SAE m3 6.885 10.0 7.215 10.5
port_label DOUT m1 6.32 2.0 6.55 2.5
port_label VDD m1 0 -0.24 0.5 0.24
port_label VSS m1 0 4.46 0.5 4.94

save sumac_sense
gds write sumac_sense.gds
puts [format "sumac_sense: %.2f x %.2f um" $tw [expr {$top + 0.305 - $last + 0.13}]]
quit -noprompt
