v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out from sumac_cell_b0 by scripts/graded_cells.py; edit b0 or the script, not this file.} 0 -470 0 0 0.25 0.25 {}
T {7T cell, bit 6} 0 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=WBL}
C {devices/iopin.sym} 0 -260 0 0 {name=p2 lab=RBL}
C {devices/ipin.sym} 0 -220 0 0 {name=p3 lab=WWL}
C {devices/ipin.sym} 0 -180 0 0 {name=p4 lab=WWLB}
C {devices/ipin.sym} 0 -140 0 0 {name=p5 lab=RWL}
C {devices/iopin.sym} 0 -100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 -60 0 0 {name=p7 lab=VSS}

T {write gate, graded: both widths grow 0.21 um a bit position;
the pfet is 0.42 um wider because a 1 past the nfet's
threshold drop comes through the pfet alone at 1.4 V} 200 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -240 0 0 {name=M1 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -240 0 0 {name=l1 lab=WWL}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l2 lab=WBL}
C {devices/lab_pin.sym} 260 -240 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 260 -210 0 1 {name=l4 lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 240 -100 0 0 {name=M2 W=2.1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l5 lab=WWLB}
C {devices/lab_pin.sym} 260 -130 0 1 {name=l6 lab=WBL}
C {devices/lab_pin.sym} 260 -100 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 260 -70 0 1 {name=l8 lab=Q}

T {weak inverter onto Q, long channels: the b0 write
pfet carries about 4x the weak nfet's current at sf;
their gate area on QB sets much of the write time} 500 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -240 0 0 {name=M3 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -240 0 0 {name=l9 lab=QB}
C {devices/lab_pin.sym} 560 -270 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 560 -240 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 560 -210 0 1 {name=l12 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 540 -100 0 0 {name=M4 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l13 lab=QB}
C {devices/lab_pin.sym} 560 -130 0 1 {name=l14 lab=Q}
C {devices/lab_pin.sym} 560 -100 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 560 -70 0 1 {name=l16 lab=VSS}

T {standard inverter onto QB: the pfet's L=0.5 lowers the
trip point for writing a 1 and slows the write of a 0 to
match it; the nfet has 4.7x the read nfet's W/L,
so the read bump stays near 130 mV} 800 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -240 0 0 {name=M5 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -240 0 0 {name=l17 lab=Q}
C {devices/lab_pin.sym} 860 -270 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 860 -240 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 860 -210 0 1 {name=l20 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 840 -100 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l21 lab=Q}
C {devices/lab_pin.sym} 860 -130 0 1 {name=l22 lab=QB}
C {devices/lab_pin.sym} 860 -100 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 860 -70 0 1 {name=l24 lab=VSS}

T {read nfet: L=0.35 holds the read bump on QB to 135 mV
at ff and still gives 44 uA at ss} 1100 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -240 0 0 {name=M7 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -240 0 0 {name=l25 lab=RWL}
C {devices/lab_pin.sym} 1160 -270 0 1 {name=l26 lab=RBL}
C {devices/lab_pin.sym} 1160 -240 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1160 -210 0 1 {name=l28 lab=QB}
