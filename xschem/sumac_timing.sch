v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Core timing: latch clocks, precharge, read and write enables, replica sense enable} 0 -720 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -600 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} 0 -560 0 0 {name=p2 lab=WE}
C {devices/ipin.sym} 0 -520 0 0 {name=p3 lab=CE}
C {devices/opin.sym} 0 -480 0 0 {name=p4 lab=CLKL}
C {devices/opin.sym} 0 -440 0 0 {name=p5 lab=CLKLB}
C {devices/opin.sym} 0 -400 0 0 {name=p6 lab=PREB}
C {devices/opin.sym} 0 -360 0 0 {name=p7 lab=REN}
C {devices/opin.sym} 0 -320 0 0 {name=p8 lab=DRWL}
C {devices/opin.sym} 0 -280 0 0 {name=p9 lab=SAE}
C {devices/opin.sym} 0 -240 0 0 {name=p10 lab=WEN}
C {devices/iopin.sym} 0 -200 0 0 {name=p11 lab=TRBL}
C {devices/iopin.sym} 0 -160 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} 0 -120 0 0 {name=p13 lab=VSS}

T {latch clocks, 26 latches and 9 fF each:
CLKL through two stages, CLKLB through
one weaker stage so that the two edges
cross within 25 ps at ss} 200 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -440 0 0 {name=M1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -440 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 260 -470 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 260 -440 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 260 -410 0 1 {name=l4 lab=CLKB1}
C {sky130_fd_pr/nfet_01v8.sym} 240 -300 0 0 {name=M2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l5 lab=CLK}
C {devices/lab_pin.sym} 260 -330 0 1 {name=l6 lab=CLKB1}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 -160 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l9 lab=CLKB1}
C {devices/lab_pin.sym} 260 -190 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 260 -160 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 260 -130 0 1 {name=l12 lab=CLKL}
C {sky130_fd_pr/nfet_01v8.sym} 240 -20 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l13 lab=CLKB1}
C {devices/lab_pin.sym} 260 -50 0 1 {name=l14 lab=CLKL}
C {devices/lab_pin.sym} 260 -20 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 260 10 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 120 0 0 {name=M5 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 120 0 0 {name=l17 lab=CLK}
C {devices/lab_pin.sym} 260 90 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 260 120 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 260 150 0 1 {name=l20 lab=CLKLB}
C {sky130_fd_pr/nfet_01v8.sym} 240 260 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 260 0 0 {name=l21 lab=CLK}
C {devices/lab_pin.sym} 260 230 0 1 {name=l22 lab=CLKLB}
C {devices/lab_pin.sym} 260 260 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 260 290 0 1 {name=l24 lab=VSS}

T {read select, RD = CE and not WE} 440 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -440 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -440 0 0 {name=l25 lab=WE}
C {devices/lab_pin.sym} 500 -470 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 500 -440 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 500 -410 0 1 {name=l28 lab=WEB}
C {sky130_fd_pr/nfet_01v8.sym} 480 -300 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l29 lab=WE}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l30 lab=WEB}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 -160 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -160 0 0 {name=l33 lab=CE}
C {devices/lab_pin.sym} 500 -190 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 500 -160 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l36 lab=RDB}
C {sky130_fd_pr/pfet_01v8.sym} 480 -20 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -20 0 0 {name=l37 lab=WEB}
C {devices/lab_pin.sym} 500 -50 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 500 -20 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 500 10 0 1 {name=l40 lab=RDB}
C {sky130_fd_pr/nfet_01v8.sym} 480 120 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 120 0 0 {name=l41 lab=CE}
C {devices/lab_pin.sym} 500 90 0 1 {name=l42 lab=RDB}
C {devices/lab_pin.sym} 500 120 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 500 150 0 1 {name=l44 lab=R1}
C {sky130_fd_pr/nfet_01v8.sym} 480 260 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 260 0 0 {name=l45 lab=WEB}
C {devices/lab_pin.sym} 500 230 0 1 {name=l46 lab=R1}
C {devices/lab_pin.sym} 500 260 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 500 290 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 400 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 400 0 0 {name=l49 lab=RDB}
C {devices/lab_pin.sym} 500 370 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 500 400 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 500 430 0 1 {name=l52 lab=RD}
C {sky130_fd_pr/nfet_01v8.sym} 480 540 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 540 0 0 {name=l53 lab=RDB}
C {devices/lab_pin.sym} 500 510 0 1 {name=l54 lab=RD}
C {devices/lab_pin.sym} 500 540 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 500 570 0 1 {name=l56 lab=VSS}

T {precharge release on a read,
PREB = CLK and RD, drives 17 tiles,
the replica and 11.1 fF} 680 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -440 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -440 0 0 {name=l57 lab=CLK}
C {devices/lab_pin.sym} 740 -470 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 740 -440 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 740 -410 0 1 {name=l60 lab=PREBB}
C {sky130_fd_pr/pfet_01v8.sym} 720 -300 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l61 lab=RD}
C {devices/lab_pin.sym} 740 -330 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 740 -300 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 740 -270 0 1 {name=l64 lab=PREBB}
C {sky130_fd_pr/nfet_01v8.sym} 720 -160 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -160 0 0 {name=l65 lab=CLK}
C {devices/lab_pin.sym} 740 -190 0 1 {name=l66 lab=PREBB}
C {devices/lab_pin.sym} 740 -160 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 740 -130 0 1 {name=l68 lab=P1}
C {sky130_fd_pr/nfet_01v8.sym} 720 -20 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -20 0 0 {name=l69 lab=RD}
C {devices/lab_pin.sym} 740 -50 0 1 {name=l70 lab=P1}
C {devices/lab_pin.sym} 740 -20 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 740 10 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 120 0 0 {name=M19 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 120 0 0 {name=l73 lab=PREBB}
C {devices/lab_pin.sym} 740 90 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 740 120 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 740 150 0 1 {name=l76 lab=PREB}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 260 0 0 {name=l77 lab=PREBB}
C {devices/lab_pin.sym} 740 230 0 1 {name=l78 lab=PREB}
C {devices/lab_pin.sym} 740 260 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 740 290 0 1 {name=l80 lab=VSS}

T {read wordline enable to 16 row drivers,
REN = CLK and RD and SD1: it drops one
stage after the trip, with DRWL, so both
bitlines stop moving before SAE and a
stored 1 no longer pulls RBL to 0 V} 920 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -440 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -440 0 0 {name=l81 lab=CLK}
C {devices/lab_pin.sym} 980 -470 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 980 -440 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 980 -410 0 1 {name=l84 lab=RENB}
C {sky130_fd_pr/pfet_01v8.sym} 960 -300 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l85 lab=RD}
C {devices/lab_pin.sym} 980 -330 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 980 -300 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 980 -270 0 1 {name=l88 lab=RENB}
C {sky130_fd_pr/pfet_01v8.sym} 960 -160 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -160 0 0 {name=l89 lab=SD1}
C {devices/lab_pin.sym} 980 -190 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 980 -160 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 980 -130 0 1 {name=l92 lab=RENB}
C {sky130_fd_pr/nfet_01v8.sym} 960 -20 0 0 {name=M24 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -20 0 0 {name=l93 lab=CLK}
C {devices/lab_pin.sym} 980 -50 0 1 {name=l94 lab=RENB}
C {devices/lab_pin.sym} 980 -20 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 980 10 0 1 {name=l96 lab=E1}
C {sky130_fd_pr/nfet_01v8.sym} 960 120 0 0 {name=M25 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 120 0 0 {name=l97 lab=RD}
C {devices/lab_pin.sym} 980 90 0 1 {name=l98 lab=E1}
C {devices/lab_pin.sym} 980 120 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 980 150 0 1 {name=l100 lab=E2}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=M26 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 260 0 0 {name=l101 lab=SD1}
C {devices/lab_pin.sym} 980 230 0 1 {name=l102 lab=E2}
C {devices/lab_pin.sym} 980 260 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 980 290 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 400 0 0 {name=M27 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 400 0 0 {name=l105 lab=RENB}
C {devices/lab_pin.sym} 980 370 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 980 400 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 980 430 0 1 {name=l108 lab=REN}
C {sky130_fd_pr/nfet_01v8.sym} 960 540 0 0 {name=M28 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 540 0 0 {name=l109 lab=RENB}
C {devices/lab_pin.sym} 980 510 0 1 {name=l110 lab=REN}
C {devices/lab_pin.sym} 980 540 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 980 570 0 1 {name=l112 lab=VSS}

T {dummy read wordline: a NAND on REN and
an inverter sized for 25 read gates, as in
a row driver; TRBL is a NAND input too, so
DRWL drops as soon as the replica trips
and every DRBL freezes while it is still
high enough for the StrongARM at 1.4 V} 1160 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -440 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l113 lab=REN}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 1220 -440 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1220 -410 0 1 {name=l116 lab=DRWLB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M30 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l117 lab=RD}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l120 lab=DRWLB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -160 0 0 {name=M31 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l121 lab=CLK}
C {devices/lab_pin.sym} 1220 -190 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 1220 -160 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l124 lab=DRWLB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -20 0 0 {name=M32 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -20 0 0 {name=l125 lab=TRBL}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 1220 10 0 1 {name=l128 lab=DRWLB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=M33 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l129 lab=REN}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l130 lab=DRWLB}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l132 lab=F1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=M34 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l133 lab=RD}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l134 lab=F1}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l136 lab=F2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M35 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l137 lab=CLK}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l138 lab=F2}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l140 lab=F3}
C {sky130_fd_pr/nfet_01v8.sym} 1200 540 0 0 {name=M36 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 540 0 0 {name=l141 lab=TRBL}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l142 lab=F3}
C {devices/lab_pin.sym} 1220 540 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 680 0 0 {name=M37 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 680 0 0 {name=l145 lab=DRWLB}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 1220 680 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 1220 710 0 1 {name=l148 lab=DRWL}
C {sky130_fd_pr/nfet_01v8.sym} 1200 820 0 0 {name=M38 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 820 0 0 {name=l149 lab=DRWLB}
C {devices/lab_pin.sym} 1220 790 0 1 {name=l150 lab=DRWL}
C {devices/lab_pin.sym} 1220 820 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1220 850 0 1 {name=l152 lab=VSS}

T {timing replica bitline: eight copies of the
cell's read stack, so TRBL falls about eight
times as fast as an RBL reading Q = 1;
precharge as in a sense tile} 1400 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -440 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -440 0 0 {name=l153 lab=PREB}
C {devices/lab_pin.sym} 1460 -470 0 1 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 1460 -440 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 1460 -410 0 1 {name=l156 lab=TRBL}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -300 0 0 {name=M40 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l157 lab=DRWL}
C {devices/lab_pin.sym} 1460 -330 0 1 {name=l158 lab=TRBL}
C {devices/lab_pin.sym} 1460 -300 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1460 -270 0 1 {name=l160 lab=T1}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -160 0 0 {name=M41 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -160 0 0 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 1460 -190 0 1 {name=l162 lab=T1}
C {devices/lab_pin.sym} 1460 -160 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 1460 -130 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -20 0 0 {name=M42 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -20 0 0 {name=l165 lab=DRWL}
C {devices/lab_pin.sym} 1460 -50 0 1 {name=l166 lab=TRBL}
C {devices/lab_pin.sym} 1460 -20 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1460 10 0 1 {name=l168 lab=T2}
C {sky130_fd_pr/nfet_01v8.sym} 1440 120 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 1460 90 0 1 {name=l170 lab=T2}
C {devices/lab_pin.sym} 1460 120 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1460 150 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 0 {name=M44 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l173 lab=DRWL}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l174 lab=TRBL}
C {devices/lab_pin.sym} 1460 260 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 1460 290 0 1 {name=l176 lab=T3}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=M45 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l178 lab=T3}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l180 lab=VSS}

T {replica stacks, continued, and the
junction load of 8 more read nfet drains} 1640 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -440 0 0 {name=M46 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -440 0 0 {name=l181 lab=DRWL}
C {devices/lab_pin.sym} 1700 -470 0 1 {name=l182 lab=TRBL}
C {devices/lab_pin.sym} 1700 -440 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 1700 -410 0 1 {name=l184 lab=T4}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -300 0 0 {name=M47 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -300 0 0 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 1700 -330 0 1 {name=l186 lab=T4}
C {devices/lab_pin.sym} 1700 -300 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 1700 -270 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -160 0 0 {name=M48 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -160 0 0 {name=l189 lab=DRWL}
C {devices/lab_pin.sym} 1700 -190 0 1 {name=l190 lab=TRBL}
C {devices/lab_pin.sym} 1700 -160 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 1700 -130 0 1 {name=l192 lab=T5}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -20 0 0 {name=M49 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -20 0 0 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 1700 -50 0 1 {name=l194 lab=T5}
C {devices/lab_pin.sym} 1700 -20 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 1700 10 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 120 0 0 {name=M50 W=3.36 L=0.35 nf=1 mult=1 ad=0.9744 pd=11.36 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 120 0 0 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 1700 90 0 1 {name=l198 lab=TRBL}
C {devices/lab_pin.sym} 1700 120 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 1700 150 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 260 0 0 {name=M77 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l305 lab=DRWL}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l306 lab=TRBL}
C {devices/lab_pin.sym} 1700 260 0 1 {name=l307 lab=VSS}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l308 lab=T6}
C {sky130_fd_pr/nfet_01v8.sym} 1680 400 0 0 {name=M78 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l309 lab=VDD}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l310 lab=T6}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l311 lab=VSS}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l312 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 540 0 0 {name=M79 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 540 0 0 {name=l313 lab=DRWL}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l314 lab=TRBL}
C {devices/lab_pin.sym} 1700 540 0 1 {name=l315 lab=VSS}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l316 lab=T7}
C {sky130_fd_pr/nfet_01v8.sym} 1680 680 0 0 {name=M80 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 680 0 0 {name=l317 lab=VDD}
C {devices/lab_pin.sym} 1700 650 0 1 {name=l318 lab=T7}
C {devices/lab_pin.sym} 1700 680 0 1 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 1700 710 0 1 {name=l320 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 820 0 0 {name=M81 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 820 0 0 {name=l321 lab=DRWL}
C {devices/lab_pin.sym} 1700 790 0 1 {name=l322 lab=TRBL}
C {devices/lab_pin.sym} 1700 820 0 1 {name=l323 lab=VSS}
C {devices/lab_pin.sym} 1700 850 0 1 {name=l324 lab=T8}
C {sky130_fd_pr/nfet_01v8.sym} 1680 960 0 0 {name=M82 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l325 lab=VDD}
C {devices/lab_pin.sym} 1700 930 0 1 {name=l326 lab=T8}
C {devices/lab_pin.sym} 1700 960 0 1 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 1700 990 0 1 {name=l328 lab=VSS}

T {trip detector, pfet-heavy so that it
fires early, and a keeper that latches
TRBL low once tripped; the keeper is
cut off while PREB is low so that the
precharge always wins} 1880 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -440 0 0 {name=M51 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -440 0 0 {name=l201 lab=TRBL}
C {devices/lab_pin.sym} 1940 -470 0 1 {name=l202 lab=VDD}
C {devices/lab_pin.sym} 1940 -440 0 1 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 1940 -410 0 1 {name=l204 lab=TRIP}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -300 0 0 {name=M52 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -300 0 0 {name=l205 lab=TRBL}
C {devices/lab_pin.sym} 1940 -330 0 1 {name=l206 lab=TRIP}
C {devices/lab_pin.sym} 1940 -300 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1940 -270 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -160 0 0 {name=M53 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -160 0 0 {name=l209 lab=TRIP}
C {devices/lab_pin.sym} 1940 -190 0 1 {name=l210 lab=TRBL}
C {devices/lab_pin.sym} 1940 -160 0 1 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 1940 -130 0 1 {name=l212 lab=KS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -20 0 0 {name=M54 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -20 0 0 {name=l213 lab=PREB}
C {devices/lab_pin.sym} 1940 -50 0 1 {name=l214 lab=KS}
C {devices/lab_pin.sym} 1940 -20 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 1940 10 0 1 {name=l216 lab=VSS}

T {sense enable: two small stages of
settling time after the freeze, then a
driver for 17 StrongARM tails and 11.1 fF} 2120 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -440 0 0 {name=M55 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -440 0 0 {name=l217 lab=TRIP}
C {devices/lab_pin.sym} 2180 -470 0 1 {name=l218 lab=VDD}
C {devices/lab_pin.sym} 2180 -440 0 1 {name=l219 lab=VDD}
C {devices/lab_pin.sym} 2180 -410 0 1 {name=l220 lab=SD1}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -300 0 0 {name=M56 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -300 0 0 {name=l221 lab=TRIP}
C {devices/lab_pin.sym} 2180 -330 0 1 {name=l222 lab=SD1}
C {devices/lab_pin.sym} 2180 -300 0 1 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 2180 -270 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -160 0 0 {name=M57 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -160 0 0 {name=l225 lab=SD1}
C {devices/lab_pin.sym} 2180 -190 0 1 {name=l226 lab=VDD}
C {devices/lab_pin.sym} 2180 -160 0 1 {name=l227 lab=VDD}
C {devices/lab_pin.sym} 2180 -130 0 1 {name=l228 lab=SD2}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -20 0 0 {name=M58 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -20 0 0 {name=l229 lab=SD1}
C {devices/lab_pin.sym} 2180 -50 0 1 {name=l230 lab=SD2}
C {devices/lab_pin.sym} 2180 -20 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 2180 10 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2160 120 0 0 {name=M59 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 120 0 0 {name=l233 lab=SD2}
C {devices/lab_pin.sym} 2180 90 0 1 {name=l234 lab=VDD}
C {devices/lab_pin.sym} 2180 120 0 1 {name=l235 lab=VDD}
C {devices/lab_pin.sym} 2180 150 0 1 {name=l236 lab=SAEB}
C {sky130_fd_pr/nfet_01v8.sym} 2160 260 0 0 {name=M60 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 260 0 0 {name=l237 lab=SD2}
C {devices/lab_pin.sym} 2180 230 0 1 {name=l238 lab=SAEB}
C {devices/lab_pin.sym} 2180 260 0 1 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 2180 290 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2160 400 0 0 {name=M61 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 400 0 0 {name=l241 lab=SAEB}
C {devices/lab_pin.sym} 2180 370 0 1 {name=l242 lab=VDD}
C {devices/lab_pin.sym} 2180 400 0 1 {name=l243 lab=VDD}
C {devices/lab_pin.sym} 2180 430 0 1 {name=l244 lab=SAE}
C {sky130_fd_pr/nfet_01v8.sym} 2160 540 0 0 {name=M62 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 540 0 0 {name=l245 lab=SAEB}
C {devices/lab_pin.sym} 2180 510 0 1 {name=l246 lab=SAE}
C {devices/lab_pin.sym} 2180 540 0 1 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 2180 570 0 1 {name=l248 lab=VSS}


T {write enable, WEN = CLK and WE and CE,
drives 17 write drivers, the pulse
generator and 11.1 fF} 2600 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -440 0 0 {name=M69 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -440 0 0 {name=l273 lab=CLK}
C {devices/lab_pin.sym} 2660 -470 0 1 {name=l274 lab=VDD}
C {devices/lab_pin.sym} 2660 -440 0 1 {name=l275 lab=VDD}
C {devices/lab_pin.sym} 2660 -410 0 1 {name=l276 lab=WENB}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -300 0 0 {name=M70 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -300 0 0 {name=l277 lab=WE}
C {devices/lab_pin.sym} 2660 -330 0 1 {name=l278 lab=VDD}
C {devices/lab_pin.sym} 2660 -300 0 1 {name=l279 lab=VDD}
C {devices/lab_pin.sym} 2660 -270 0 1 {name=l280 lab=WENB}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -160 0 0 {name=M71 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -160 0 0 {name=l281 lab=CE}
C {devices/lab_pin.sym} 2660 -190 0 1 {name=l282 lab=VDD}
C {devices/lab_pin.sym} 2660 -160 0 1 {name=l283 lab=VDD}
C {devices/lab_pin.sym} 2660 -130 0 1 {name=l284 lab=WENB}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -20 0 0 {name=M72 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -20 0 0 {name=l285 lab=CLK}
C {devices/lab_pin.sym} 2660 -50 0 1 {name=l286 lab=WENB}
C {devices/lab_pin.sym} 2660 -20 0 1 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 2660 10 0 1 {name=l288 lab=W1}
C {sky130_fd_pr/nfet_01v8.sym} 2640 120 0 0 {name=M73 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 120 0 0 {name=l289 lab=WE}
C {devices/lab_pin.sym} 2660 90 0 1 {name=l290 lab=W1}
C {devices/lab_pin.sym} 2660 120 0 1 {name=l291 lab=VSS}
C {devices/lab_pin.sym} 2660 150 0 1 {name=l292 lab=W2}
C {sky130_fd_pr/nfet_01v8.sym} 2640 260 0 0 {name=M74 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 260 0 0 {name=l293 lab=CE}
C {devices/lab_pin.sym} 2660 230 0 1 {name=l294 lab=W2}
C {devices/lab_pin.sym} 2660 260 0 1 {name=l295 lab=VSS}
C {devices/lab_pin.sym} 2660 290 0 1 {name=l296 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2640 400 0 0 {name=M75 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 400 0 0 {name=l297 lab=WENB}
C {devices/lab_pin.sym} 2660 370 0 1 {name=l298 lab=VDD}
C {devices/lab_pin.sym} 2660 400 0 1 {name=l299 lab=VDD}
C {devices/lab_pin.sym} 2660 430 0 1 {name=l300 lab=WEN}
C {sky130_fd_pr/nfet_01v8.sym} 2640 540 0 0 {name=M76 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 540 0 0 {name=l301 lab=WENB}
C {devices/lab_pin.sym} 2660 510 0 1 {name=l302 lab=WEN}
C {devices/lab_pin.sym} 2660 540 0 1 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 2660 570 0 1 {name=l304 lab=VSS}
