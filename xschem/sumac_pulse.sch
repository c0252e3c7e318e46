v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write pulse generator: WPULSE opens after the start replica and closes after the starved line} 0 -420 0 0 0.4 0.4 {}
T {Typed out by scripts/write_path_schematics.py; edit the script, not this file.} 0 -470 0 0 0.25 0.25 {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=WEN}
C {devices/ipin.sym} 0 -260 0 0 {name=p2 lab=C0}
C {devices/ipin.sym} 0 -220 0 0 {name=p3 lab=C1}
C {devices/ipin.sym} 0 -180 0 0 {name=p4 lab=C2}
C {devices/opin.sym} 0 -140 0 0 {name=p5 lab=WPULSE}
C {devices/iopin.sym} 0 -100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 -60 0 0 {name=p7 lab=VSS}

T {code inverters} 160 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -240 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l1 lab=C0}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 220 -240 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l4 lab=C0B}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l5 lab=C0}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l6 lab=C0B}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 -240 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -240 0 0 {name=l9 lab=C1}
C {devices/lab_pin.sym} 460 -270 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 460 -240 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 460 -210 0 1 {name=l12 lab=C1B}
C {sky130_fd_pr/nfet_01v8.sym} 440 -100 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l13 lab=C1}
C {devices/lab_pin.sym} 460 -130 0 1 {name=l14 lab=C1B}
C {devices/lab_pin.sym} 460 -100 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 460 -70 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 -240 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -240 0 0 {name=l17 lab=C2}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 700 -240 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 700 -210 0 1 {name=l20 lab=C2B}
C {sky130_fd_pr/nfet_01v8.sym} 680 -100 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l21 lab=C2}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l22 lab=C2B}
C {devices/lab_pin.sym} 700 -100 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l24 lab=VSS}

T {one-hot decode, SELB active low for the headers} 1040 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -240 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -240 0 0 {name=l25 lab=C0B}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1100 -240 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1100 -210 0 1 {name=l28 lab=SELB0}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -100 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l29 lab=C1B}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1100 -100 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l32 lab=SELB0}
C {sky130_fd_pr/pfet_01v8.sym} 1080 40 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 40 0 0 {name=l33 lab=C2B}
C {devices/lab_pin.sym} 1100 10 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1100 40 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1100 70 0 1 {name=l36 lab=SELB0}
C {sky130_fd_pr/nfet_01v8.sym} 1080 180 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 180 0 0 {name=l37 lab=C0B}
C {devices/lab_pin.sym} 1100 150 0 1 {name=l38 lab=SELB0}
C {devices/lab_pin.sym} 1100 180 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1100 210 0 1 {name=l40 lab=DS0_1}
C {sky130_fd_pr/nfet_01v8.sym} 1080 320 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l41 lab=C1B}
C {devices/lab_pin.sym} 1100 290 0 1 {name=l42 lab=DS0_1}
C {devices/lab_pin.sym} 1100 320 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1100 350 0 1 {name=l44 lab=DS0_2}
C {sky130_fd_pr/nfet_01v8.sym} 1080 460 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 460 0 0 {name=l45 lab=C2B}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l46 lab=DS0_2}
C {devices/lab_pin.sym} 1100 460 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1100 490 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -240 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -240 0 0 {name=l49 lab=C0}
C {devices/lab_pin.sym} 1340 -270 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1340 -240 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1340 -210 0 1 {name=l52 lab=SELB1}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -100 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -100 0 0 {name=l53 lab=C1B}
C {devices/lab_pin.sym} 1340 -130 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1340 -100 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1340 -70 0 1 {name=l56 lab=SELB1}
C {sky130_fd_pr/pfet_01v8.sym} 1320 40 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 40 0 0 {name=l57 lab=C2B}
C {devices/lab_pin.sym} 1340 10 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1340 40 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1340 70 0 1 {name=l60 lab=SELB1}
C {sky130_fd_pr/nfet_01v8.sym} 1320 180 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 180 0 0 {name=l61 lab=C0}
C {devices/lab_pin.sym} 1340 150 0 1 {name=l62 lab=SELB1}
C {devices/lab_pin.sym} 1340 180 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1340 210 0 1 {name=l64 lab=DS1_1}
C {sky130_fd_pr/nfet_01v8.sym} 1320 320 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 320 0 0 {name=l65 lab=C1B}
C {devices/lab_pin.sym} 1340 290 0 1 {name=l66 lab=DS1_1}
C {devices/lab_pin.sym} 1340 320 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1340 350 0 1 {name=l68 lab=DS1_2}
C {sky130_fd_pr/nfet_01v8.sym} 1320 460 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 460 0 0 {name=l69 lab=C2B}
C {devices/lab_pin.sym} 1340 430 0 1 {name=l70 lab=DS1_2}
C {devices/lab_pin.sym} 1340 460 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1340 490 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -240 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -240 0 0 {name=l73 lab=C0B}
C {devices/lab_pin.sym} 1580 -270 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 1580 -240 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1580 -210 0 1 {name=l76 lab=SELB2}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -100 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -100 0 0 {name=l77 lab=C1}
C {devices/lab_pin.sym} 1580 -130 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 1580 -100 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1580 -70 0 1 {name=l80 lab=SELB2}
C {sky130_fd_pr/pfet_01v8.sym} 1560 40 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 40 0 0 {name=l81 lab=C2B}
C {devices/lab_pin.sym} 1580 10 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1580 40 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1580 70 0 1 {name=l84 lab=SELB2}
C {sky130_fd_pr/nfet_01v8.sym} 1560 180 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 180 0 0 {name=l85 lab=C0B}
C {devices/lab_pin.sym} 1580 150 0 1 {name=l86 lab=SELB2}
C {devices/lab_pin.sym} 1580 180 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1580 210 0 1 {name=l88 lab=DS2_1}
C {sky130_fd_pr/nfet_01v8.sym} 1560 320 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 320 0 0 {name=l89 lab=C1}
C {devices/lab_pin.sym} 1580 290 0 1 {name=l90 lab=DS2_1}
C {devices/lab_pin.sym} 1580 320 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1580 350 0 1 {name=l92 lab=DS2_2}
C {sky130_fd_pr/nfet_01v8.sym} 1560 460 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 460 0 0 {name=l93 lab=C2B}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l94 lab=DS2_2}
C {devices/lab_pin.sym} 1580 460 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1580 490 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -240 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -240 0 0 {name=l97 lab=C0}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 1820 -240 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1820 -210 0 1 {name=l100 lab=SELB3}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l101 lab=C1}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l104 lab=SELB3}
C {sky130_fd_pr/pfet_01v8.sym} 1800 40 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 40 0 0 {name=l105 lab=C2B}
C {devices/lab_pin.sym} 1820 10 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 1820 40 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l108 lab=SELB3}
C {sky130_fd_pr/nfet_01v8.sym} 1800 180 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 180 0 0 {name=l109 lab=C0}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l110 lab=SELB3}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1820 210 0 1 {name=l112 lab=DS3_1}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l113 lab=C1}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l114 lab=DS3_1}
C {devices/lab_pin.sym} 1820 320 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l116 lab=DS3_2}
C {sky130_fd_pr/nfet_01v8.sym} 1800 460 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 460 0 0 {name=l117 lab=C2B}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l118 lab=DS3_2}
C {devices/lab_pin.sym} 1820 460 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -240 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -240 0 0 {name=l121 lab=C0B}
C {devices/lab_pin.sym} 2060 -270 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 2060 -240 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 2060 -210 0 1 {name=l124 lab=SELB4}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -100 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l125 lab=C1B}
C {devices/lab_pin.sym} 2060 -130 0 1 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 2060 -100 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 2060 -70 0 1 {name=l128 lab=SELB4}
C {sky130_fd_pr/pfet_01v8.sym} 2040 40 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 40 0 0 {name=l129 lab=C2}
C {devices/lab_pin.sym} 2060 10 0 1 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 2060 40 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 2060 70 0 1 {name=l132 lab=SELB4}
C {sky130_fd_pr/nfet_01v8.sym} 2040 180 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 180 0 0 {name=l133 lab=C0B}
C {devices/lab_pin.sym} 2060 150 0 1 {name=l134 lab=SELB4}
C {devices/lab_pin.sym} 2060 180 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 2060 210 0 1 {name=l136 lab=DS4_1}
C {sky130_fd_pr/nfet_01v8.sym} 2040 320 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l137 lab=C1B}
C {devices/lab_pin.sym} 2060 290 0 1 {name=l138 lab=DS4_1}
C {devices/lab_pin.sym} 2060 320 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 2060 350 0 1 {name=l140 lab=DS4_2}
C {sky130_fd_pr/nfet_01v8.sym} 2040 460 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 460 0 0 {name=l141 lab=C2}
C {devices/lab_pin.sym} 2060 430 0 1 {name=l142 lab=DS4_2}
C {devices/lab_pin.sym} 2060 460 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 2060 490 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -240 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -240 0 0 {name=l145 lab=C0}
C {devices/lab_pin.sym} 2300 -270 0 1 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 2300 -240 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 2300 -210 0 1 {name=l148 lab=SELB5}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -100 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -100 0 0 {name=l149 lab=C1B}
C {devices/lab_pin.sym} 2300 -130 0 1 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 2300 -100 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 2300 -70 0 1 {name=l152 lab=SELB5}
C {sky130_fd_pr/pfet_01v8.sym} 2280 40 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 40 0 0 {name=l153 lab=C2}
C {devices/lab_pin.sym} 2300 10 0 1 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 2300 40 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 2300 70 0 1 {name=l156 lab=SELB5}
C {sky130_fd_pr/nfet_01v8.sym} 2280 180 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 180 0 0 {name=l157 lab=C0}
C {devices/lab_pin.sym} 2300 150 0 1 {name=l158 lab=SELB5}
C {devices/lab_pin.sym} 2300 180 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 2300 210 0 1 {name=l160 lab=DS5_1}
C {sky130_fd_pr/nfet_01v8.sym} 2280 320 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 320 0 0 {name=l161 lab=C1B}
C {devices/lab_pin.sym} 2300 290 0 1 {name=l162 lab=DS5_1}
C {devices/lab_pin.sym} 2300 320 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 2300 350 0 1 {name=l164 lab=DS5_2}
C {sky130_fd_pr/nfet_01v8.sym} 2280 460 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 460 0 0 {name=l165 lab=C2}
C {devices/lab_pin.sym} 2300 430 0 1 {name=l166 lab=DS5_2}
C {devices/lab_pin.sym} 2300 460 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 2300 490 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -240 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -240 0 0 {name=l169 lab=C0B}
C {devices/lab_pin.sym} 2540 -270 0 1 {name=l170 lab=VDD}
C {devices/lab_pin.sym} 2540 -240 0 1 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 2540 -210 0 1 {name=l172 lab=SELB6}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -100 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -100 0 0 {name=l173 lab=C1}
C {devices/lab_pin.sym} 2540 -130 0 1 {name=l174 lab=VDD}
C {devices/lab_pin.sym} 2540 -100 0 1 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 2540 -70 0 1 {name=l176 lab=SELB6}
C {sky130_fd_pr/pfet_01v8.sym} 2520 40 0 0 {name=M45 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 40 0 0 {name=l177 lab=C2}
C {devices/lab_pin.sym} 2540 10 0 1 {name=l178 lab=VDD}
C {devices/lab_pin.sym} 2540 40 0 1 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 2540 70 0 1 {name=l180 lab=SELB6}
C {sky130_fd_pr/nfet_01v8.sym} 2520 180 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 180 0 0 {name=l181 lab=C0B}
C {devices/lab_pin.sym} 2540 150 0 1 {name=l182 lab=SELB6}
C {devices/lab_pin.sym} 2540 180 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 2540 210 0 1 {name=l184 lab=DS6_1}
C {sky130_fd_pr/nfet_01v8.sym} 2520 320 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 320 0 0 {name=l185 lab=C1}
C {devices/lab_pin.sym} 2540 290 0 1 {name=l186 lab=DS6_1}
C {devices/lab_pin.sym} 2540 320 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 2540 350 0 1 {name=l188 lab=DS6_2}
C {sky130_fd_pr/nfet_01v8.sym} 2520 460 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 460 0 0 {name=l189 lab=C2}
C {devices/lab_pin.sym} 2540 430 0 1 {name=l190 lab=DS6_2}
C {devices/lab_pin.sym} 2540 460 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 2540 490 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2760 -240 0 0 {name=M49 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -240 0 0 {name=l193 lab=C0}
C {devices/lab_pin.sym} 2780 -270 0 1 {name=l194 lab=VDD}
C {devices/lab_pin.sym} 2780 -240 0 1 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 2780 -210 0 1 {name=l196 lab=SELB7}
C {sky130_fd_pr/pfet_01v8.sym} 2760 -100 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -100 0 0 {name=l197 lab=C1}
C {devices/lab_pin.sym} 2780 -130 0 1 {name=l198 lab=VDD}
C {devices/lab_pin.sym} 2780 -100 0 1 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 2780 -70 0 1 {name=l200 lab=SELB7}
C {sky130_fd_pr/pfet_01v8.sym} 2760 40 0 0 {name=M51 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 40 0 0 {name=l201 lab=C2}
C {devices/lab_pin.sym} 2780 10 0 1 {name=l202 lab=VDD}
C {devices/lab_pin.sym} 2780 40 0 1 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 2780 70 0 1 {name=l204 lab=SELB7}
C {sky130_fd_pr/nfet_01v8.sym} 2760 180 0 0 {name=M52 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 180 0 0 {name=l205 lab=C0}
C {devices/lab_pin.sym} 2780 150 0 1 {name=l206 lab=SELB7}
C {devices/lab_pin.sym} 2780 180 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 2780 210 0 1 {name=l208 lab=DS7_1}
C {sky130_fd_pr/nfet_01v8.sym} 2760 320 0 0 {name=M53 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 320 0 0 {name=l209 lab=C1}
C {devices/lab_pin.sym} 2780 290 0 1 {name=l210 lab=DS7_1}
C {devices/lab_pin.sym} 2780 320 0 1 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 2780 350 0 1 {name=l212 lab=DS7_2}
C {sky130_fd_pr/nfet_01v8.sym} 2760 460 0 0 {name=M54 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 460 0 0 {name=l213 lab=C2}
C {devices/lab_pin.sym} 2780 430 0 1 {name=l214 lab=DS7_2}
C {devices/lab_pin.sym} 2780 460 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 2780 490 0 1 {name=l216 lab=VSS}

T {SEL active high for the footers} 3120 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3160 -240 0 0 {name=M55 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 -240 0 0 {name=l217 lab=SELB0}
C {devices/lab_pin.sym} 3180 -270 0 1 {name=l218 lab=VDD}
C {devices/lab_pin.sym} 3180 -240 0 1 {name=l219 lab=VDD}
C {devices/lab_pin.sym} 3180 -210 0 1 {name=l220 lab=SEL0}
C {sky130_fd_pr/nfet_01v8.sym} 3160 -100 0 0 {name=M56 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 -100 0 0 {name=l221 lab=SELB0}
C {devices/lab_pin.sym} 3180 -130 0 1 {name=l222 lab=SEL0}
C {devices/lab_pin.sym} 3180 -100 0 1 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 3180 -70 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3160 40 0 0 {name=M57 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 40 0 0 {name=l225 lab=SELB1}
C {devices/lab_pin.sym} 3180 10 0 1 {name=l226 lab=VDD}
C {devices/lab_pin.sym} 3180 40 0 1 {name=l227 lab=VDD}
C {devices/lab_pin.sym} 3180 70 0 1 {name=l228 lab=SEL1}
C {sky130_fd_pr/nfet_01v8.sym} 3160 180 0 0 {name=M58 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 180 0 0 {name=l229 lab=SELB1}
C {devices/lab_pin.sym} 3180 150 0 1 {name=l230 lab=SEL1}
C {devices/lab_pin.sym} 3180 180 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 3180 210 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -240 0 0 {name=M59 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 -240 0 0 {name=l233 lab=SELB2}
C {devices/lab_pin.sym} 3420 -270 0 1 {name=l234 lab=VDD}
C {devices/lab_pin.sym} 3420 -240 0 1 {name=l235 lab=VDD}
C {devices/lab_pin.sym} 3420 -210 0 1 {name=l236 lab=SEL2}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -100 0 0 {name=M60 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 -100 0 0 {name=l237 lab=SELB2}
C {devices/lab_pin.sym} 3420 -130 0 1 {name=l238 lab=SEL2}
C {devices/lab_pin.sym} 3420 -100 0 1 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 3420 -70 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 40 0 0 {name=M61 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 40 0 0 {name=l241 lab=SELB3}
C {devices/lab_pin.sym} 3420 10 0 1 {name=l242 lab=VDD}
C {devices/lab_pin.sym} 3420 40 0 1 {name=l243 lab=VDD}
C {devices/lab_pin.sym} 3420 70 0 1 {name=l244 lab=SEL3}
C {sky130_fd_pr/nfet_01v8.sym} 3400 180 0 0 {name=M62 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 180 0 0 {name=l245 lab=SELB3}
C {devices/lab_pin.sym} 3420 150 0 1 {name=l246 lab=SEL3}
C {devices/lab_pin.sym} 3420 180 0 1 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 3420 210 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3640 -240 0 0 {name=M63 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -240 0 0 {name=l249 lab=SELB4}
C {devices/lab_pin.sym} 3660 -270 0 1 {name=l250 lab=VDD}
C {devices/lab_pin.sym} 3660 -240 0 1 {name=l251 lab=VDD}
C {devices/lab_pin.sym} 3660 -210 0 1 {name=l252 lab=SEL4}
C {sky130_fd_pr/nfet_01v8.sym} 3640 -100 0 0 {name=M64 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -100 0 0 {name=l253 lab=SELB4}
C {devices/lab_pin.sym} 3660 -130 0 1 {name=l254 lab=SEL4}
C {devices/lab_pin.sym} 3660 -100 0 1 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 3660 -70 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3640 40 0 0 {name=M65 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 40 0 0 {name=l257 lab=SELB5}
C {devices/lab_pin.sym} 3660 10 0 1 {name=l258 lab=VDD}
C {devices/lab_pin.sym} 3660 40 0 1 {name=l259 lab=VDD}
C {devices/lab_pin.sym} 3660 70 0 1 {name=l260 lab=SEL5}
C {sky130_fd_pr/nfet_01v8.sym} 3640 180 0 0 {name=M66 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 180 0 0 {name=l261 lab=SELB5}
C {devices/lab_pin.sym} 3660 150 0 1 {name=l262 lab=SEL5}
C {devices/lab_pin.sym} 3660 180 0 1 {name=l263 lab=VSS}
C {devices/lab_pin.sym} 3660 210 0 1 {name=l264 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3880 -240 0 0 {name=M67 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 -240 0 0 {name=l265 lab=SELB6}
C {devices/lab_pin.sym} 3900 -270 0 1 {name=l266 lab=VDD}
C {devices/lab_pin.sym} 3900 -240 0 1 {name=l267 lab=VDD}
C {devices/lab_pin.sym} 3900 -210 0 1 {name=l268 lab=SEL6}
C {sky130_fd_pr/nfet_01v8.sym} 3880 -100 0 0 {name=M68 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 -100 0 0 {name=l269 lab=SELB6}
C {devices/lab_pin.sym} 3900 -130 0 1 {name=l270 lab=SEL6}
C {devices/lab_pin.sym} 3900 -100 0 1 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 3900 -70 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3880 40 0 0 {name=M69 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 40 0 0 {name=l273 lab=SELB7}
C {devices/lab_pin.sym} 3900 10 0 1 {name=l274 lab=VDD}
C {devices/lab_pin.sym} 3900 40 0 1 {name=l275 lab=VDD}
C {devices/lab_pin.sym} 3900 70 0 1 {name=l276 lab=SEL7}
C {sky130_fd_pr/nfet_01v8.sym} 3880 180 0 0 {name=M70 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 180 0 0 {name=l277 lab=SELB7}
C {devices/lab_pin.sym} 3900 150 0 1 {name=l278 lab=SEL7}
C {devices/lab_pin.sym} 3900 180 0 1 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 3900 210 0 1 {name=l280 lab=VSS}

T {start replica: the line without starving,
so WWL opens a fixed line delay after WEN
and the code sets only the difference} 4240 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4280 -240 0 0 {name=M71 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4260 -240 0 0 {name=l281 lab=WEN}
C {devices/lab_pin.sym} 4300 -270 0 1 {name=l282 lab=VDD}
C {devices/lab_pin.sym} 4300 -240 0 1 {name=l283 lab=VDD}
C {devices/lab_pin.sym} 4300 -210 0 1 {name=l284 lab=R1}
C {sky130_fd_pr/nfet_01v8.sym} 4280 -100 0 0 {name=M72 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4260 -100 0 0 {name=l285 lab=WEN}
C {devices/lab_pin.sym} 4300 -130 0 1 {name=l286 lab=R1}
C {devices/lab_pin.sym} 4300 -100 0 1 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 4300 -70 0 1 {name=l288 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4280 40 0 0 {name=M73 W=1.0 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4260 40 0 0 {name=l289 lab=R1}
C {devices/lab_pin.sym} 4300 10 0 1 {name=l290 lab=VSS}
C {devices/lab_pin.sym} 4300 40 0 1 {name=l291 lab=VSS}
C {devices/lab_pin.sym} 4300 70 0 1 {name=l292 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4520 -240 0 0 {name=M74 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4500 -240 0 0 {name=l293 lab=R1}
C {devices/lab_pin.sym} 4540 -270 0 1 {name=l294 lab=VDD}
C {devices/lab_pin.sym} 4540 -240 0 1 {name=l295 lab=VDD}
C {devices/lab_pin.sym} 4540 -210 0 1 {name=l296 lab=R2}
C {sky130_fd_pr/nfet_01v8.sym} 4520 -100 0 0 {name=M75 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4500 -100 0 0 {name=l297 lab=R1}
C {devices/lab_pin.sym} 4540 -130 0 1 {name=l298 lab=R2}
C {devices/lab_pin.sym} 4540 -100 0 1 {name=l299 lab=VSS}
C {devices/lab_pin.sym} 4540 -70 0 1 {name=l300 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4520 40 0 0 {name=M76 W=1.0 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4500 40 0 0 {name=l301 lab=R2}
C {devices/lab_pin.sym} 4540 10 0 1 {name=l302 lab=VSS}
C {devices/lab_pin.sym} 4540 40 0 1 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 4540 70 0 1 {name=l304 lab=VSS}

T {start buffers} 4880 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4920 -240 0 0 {name=M77 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -240 0 0 {name=l305 lab=R2}
C {devices/lab_pin.sym} 4940 -270 0 1 {name=l306 lab=VDD}
C {devices/lab_pin.sym} 4940 -240 0 1 {name=l307 lab=VDD}
C {devices/lab_pin.sym} 4940 -210 0 1 {name=l308 lab=AB}
C {sky130_fd_pr/nfet_01v8.sym} 4920 -100 0 0 {name=M78 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -100 0 0 {name=l309 lab=R2}
C {devices/lab_pin.sym} 4940 -130 0 1 {name=l310 lab=AB}
C {devices/lab_pin.sym} 4940 -100 0 1 {name=l311 lab=VSS}
C {devices/lab_pin.sym} 4940 -70 0 1 {name=l312 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5160 -240 0 0 {name=M79 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5140 -240 0 0 {name=l313 lab=AB}
C {devices/lab_pin.sym} 5180 -270 0 1 {name=l314 lab=VDD}
C {devices/lab_pin.sym} 5180 -240 0 1 {name=l315 lab=VDD}
C {devices/lab_pin.sym} 5180 -210 0 1 {name=l316 lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 5160 -100 0 0 {name=M80 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5140 -100 0 0 {name=l317 lab=AB}
C {devices/lab_pin.sym} 5180 -130 0 1 {name=l318 lab=A}
C {devices/lab_pin.sym} 5180 -100 0 1 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 5180 -70 0 1 {name=l320 lab=VSS}

T {starved line: stage 1 falls through the
footer, stage 2 rises through the header,
so nfet and pfet both set the width;
MOS loads of 1.0/1.5} 5520 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5560 -240 0 0 {name=M81 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5540 -240 0 0 {name=l321 lab=WEN}
C {devices/lab_pin.sym} 5580 -270 0 1 {name=l322 lab=VDD}
C {devices/lab_pin.sym} 5580 -240 0 1 {name=l323 lab=VDD}
C {devices/lab_pin.sym} 5580 -210 0 1 {name=l324 lab=N1}
C {sky130_fd_pr/nfet_01v8.sym} 5560 -100 0 0 {name=M82 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5540 -100 0 0 {name=l325 lab=WEN}
C {devices/lab_pin.sym} 5580 -130 0 1 {name=l326 lab=N1}
C {devices/lab_pin.sym} 5580 -100 0 1 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 5580 -70 0 1 {name=l328 lab=LF}
C {sky130_fd_pr/nfet_01v8.sym} 5560 40 0 0 {name=M83 W=1.0 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5540 40 0 0 {name=l329 lab=N1}
C {devices/lab_pin.sym} 5580 10 0 1 {name=l330 lab=VSS}
C {devices/lab_pin.sym} 5580 40 0 1 {name=l331 lab=VSS}
C {devices/lab_pin.sym} 5580 70 0 1 {name=l332 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -240 0 0 {name=M84 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5780 -240 0 0 {name=l333 lab=N1}
C {devices/lab_pin.sym} 5820 -270 0 1 {name=l334 lab=LH}
C {devices/lab_pin.sym} 5820 -240 0 1 {name=l335 lab=VDD}
C {devices/lab_pin.sym} 5820 -210 0 1 {name=l336 lab=N2}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -100 0 0 {name=M85 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5780 -100 0 0 {name=l337 lab=N1}
C {devices/lab_pin.sym} 5820 -130 0 1 {name=l338 lab=N2}
C {devices/lab_pin.sym} 5820 -100 0 1 {name=l339 lab=VSS}
C {devices/lab_pin.sym} 5820 -70 0 1 {name=l340 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 40 0 0 {name=M86 W=1.0 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5780 40 0 0 {name=l341 lab=N2}
C {devices/lab_pin.sym} 5820 10 0 1 {name=l342 lab=VSS}
C {devices/lab_pin.sym} 5820 40 0 1 {name=l343 lab=VSS}
C {devices/lab_pin.sym} 5820 70 0 1 {name=l344 lab=VSS}

T {footers, one per code, about 1.42x
in delay a step (tuned at tt)} 6160 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 -240 0 0 {name=M87 W=0.42 L=0.345 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6180 -240 0 0 {name=l345 lab=SEL0}
C {devices/lab_pin.sym} 6220 -270 0 1 {name=l346 lab=LF}
C {devices/lab_pin.sym} 6220 -240 0 1 {name=l347 lab=VSS}
C {devices/lab_pin.sym} 6220 -210 0 1 {name=l348 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6200 -100 0 0 {name=M88 W=0.42 L=0.47 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6180 -100 0 0 {name=l349 lab=SEL1}
C {devices/lab_pin.sym} 6220 -130 0 1 {name=l350 lab=LF}
C {devices/lab_pin.sym} 6220 -100 0 1 {name=l351 lab=VSS}
C {devices/lab_pin.sym} 6220 -70 0 1 {name=l352 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6200 40 0 0 {name=M89 W=0.42 L=0.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6180 40 0 0 {name=l353 lab=SEL2}
C {devices/lab_pin.sym} 6220 10 0 1 {name=l354 lab=LF}
C {devices/lab_pin.sym} 6220 40 0 1 {name=l355 lab=VSS}
C {devices/lab_pin.sym} 6220 70 0 1 {name=l356 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6200 180 0 0 {name=M90 W=0.42 L=1.05 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6180 180 0 0 {name=l357 lab=SEL3}
C {devices/lab_pin.sym} 6220 150 0 1 {name=l358 lab=LF}
C {devices/lab_pin.sym} 6220 180 0 1 {name=l359 lab=VSS}
C {devices/lab_pin.sym} 6220 210 0 1 {name=l360 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6440 -240 0 0 {name=M91 W=0.42 L=1.54 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 -240 0 0 {name=l361 lab=SEL4}
C {devices/lab_pin.sym} 6460 -270 0 1 {name=l362 lab=LF}
C {devices/lab_pin.sym} 6460 -240 0 1 {name=l363 lab=VSS}
C {devices/lab_pin.sym} 6460 -210 0 1 {name=l364 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6440 -100 0 0 {name=M92 W=0.42 L=2.34 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 -100 0 0 {name=l365 lab=SEL5}
C {devices/lab_pin.sym} 6460 -130 0 1 {name=l366 lab=LF}
C {devices/lab_pin.sym} 6460 -100 0 1 {name=l367 lab=VSS}
C {devices/lab_pin.sym} 6460 -70 0 1 {name=l368 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6440 40 0 0 {name=M93 W=0.42 L=3.61 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 40 0 0 {name=l369 lab=SEL6}
C {devices/lab_pin.sym} 6460 10 0 1 {name=l370 lab=LF}
C {devices/lab_pin.sym} 6460 40 0 1 {name=l371 lab=VSS}
C {devices/lab_pin.sym} 6460 70 0 1 {name=l372 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6440 180 0 0 {name=M94 W=0.42 L=5.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 180 0 0 {name=l373 lab=SEL7}
C {devices/lab_pin.sym} 6460 150 0 1 {name=l374 lab=LF}
C {devices/lab_pin.sym} 6460 180 0 1 {name=l375 lab=VSS}
C {devices/lab_pin.sym} 6460 210 0 1 {name=l376 lab=VSS}

T {headers, one per code, matched
to the footers} 6800 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6840 -240 0 0 {name=M95 W=0.56 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6820 -240 0 0 {name=l377 lab=SELB0}
C {devices/lab_pin.sym} 6860 -270 0 1 {name=l378 lab=VDD}
C {devices/lab_pin.sym} 6860 -240 0 1 {name=l379 lab=VDD}
C {devices/lab_pin.sym} 6860 -210 0 1 {name=l380 lab=LH}
C {sky130_fd_pr/pfet_01v8.sym} 6840 -100 0 0 {name=M96 W=0.42 L=0.155 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6820 -100 0 0 {name=l381 lab=SELB1}
C {devices/lab_pin.sym} 6860 -130 0 1 {name=l382 lab=VDD}
C {devices/lab_pin.sym} 6860 -100 0 1 {name=l383 lab=VDD}
C {devices/lab_pin.sym} 6860 -70 0 1 {name=l384 lab=LH}
C {sky130_fd_pr/pfet_01v8.sym} 6840 40 0 0 {name=M97 W=0.42 L=0.23 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6820 40 0 0 {name=l385 lab=SELB2}
C {devices/lab_pin.sym} 6860 10 0 1 {name=l386 lab=VDD}
C {devices/lab_pin.sym} 6860 40 0 1 {name=l387 lab=VDD}
C {devices/lab_pin.sym} 6860 70 0 1 {name=l388 lab=LH}
C {sky130_fd_pr/pfet_01v8.sym} 6840 180 0 0 {name=M98 W=0.42 L=0.345 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6820 180 0 0 {name=l389 lab=SELB3}
C {devices/lab_pin.sym} 6860 150 0 1 {name=l390 lab=VDD}
C {devices/lab_pin.sym} 6860 180 0 1 {name=l391 lab=VDD}
C {devices/lab_pin.sym} 6860 210 0 1 {name=l392 lab=LH}
C {sky130_fd_pr/pfet_01v8.sym} 7080 -240 0 0 {name=M99 W=0.42 L=0.51 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7060 -240 0 0 {name=l393 lab=SELB4}
C {devices/lab_pin.sym} 7100 -270 0 1 {name=l394 lab=VDD}
C {devices/lab_pin.sym} 7100 -240 0 1 {name=l395 lab=VDD}
C {devices/lab_pin.sym} 7100 -210 0 1 {name=l396 lab=LH}
C {sky130_fd_pr/pfet_01v8.sym} 7080 -100 0 0 {name=M100 W=0.42 L=0.78 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7060 -100 0 0 {name=l397 lab=SELB5}
C {devices/lab_pin.sym} 7100 -130 0 1 {name=l398 lab=VDD}
C {devices/lab_pin.sym} 7100 -100 0 1 {name=l399 lab=VDD}
C {devices/lab_pin.sym} 7100 -70 0 1 {name=l400 lab=LH}
C {sky130_fd_pr/pfet_01v8.sym} 7080 40 0 0 {name=M101 W=0.42 L=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7060 40 0 0 {name=l401 lab=SELB6}
C {devices/lab_pin.sym} 7100 10 0 1 {name=l402 lab=VDD}
C {devices/lab_pin.sym} 7100 40 0 1 {name=l403 lab=VDD}
C {devices/lab_pin.sym} 7100 70 0 1 {name=l404 lab=LH}
C {sky130_fd_pr/pfet_01v8.sym} 7080 180 0 0 {name=M102 W=0.42 L=1.92 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7060 180 0 0 {name=l405 lab=SELB7}
C {devices/lab_pin.sym} 7100 150 0 1 {name=l406 lab=VDD}
C {devices/lab_pin.sym} 7100 180 0 1 {name=l407 lab=VDD}
C {devices/lab_pin.sym} 7100 210 0 1 {name=l408 lab=LH}

T {line output} 7440 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 7480 -240 0 0 {name=M103 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7460 -240 0 0 {name=l409 lab=N2}
C {devices/lab_pin.sym} 7500 -270 0 1 {name=l410 lab=VDD}
C {devices/lab_pin.sym} 7500 -240 0 1 {name=l411 lab=VDD}
C {devices/lab_pin.sym} 7500 -210 0 1 {name=l412 lab=DB}
C {sky130_fd_pr/nfet_01v8.sym} 7480 -100 0 0 {name=M104 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7460 -100 0 0 {name=l413 lab=N2}
C {devices/lab_pin.sym} 7500 -130 0 1 {name=l414 lab=DB}
C {devices/lab_pin.sym} 7500 -100 0 1 {name=l415 lab=VSS}
C {devices/lab_pin.sym} 7500 -70 0 1 {name=l416 lab=VSS}

T {pulse gate: WEN & A & DB, pfets wide
so that the pulse end is not late} 7840 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 7880 -240 0 0 {name=M105 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7860 -240 0 0 {name=l417 lab=WEN}
C {devices/lab_pin.sym} 7900 -270 0 1 {name=l418 lab=VDD}
C {devices/lab_pin.sym} 7900 -240 0 1 {name=l419 lab=VDD}
C {devices/lab_pin.sym} 7900 -210 0 1 {name=l420 lab=PB}
C {sky130_fd_pr/pfet_01v8.sym} 7880 -100 0 0 {name=M106 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7860 -100 0 0 {name=l421 lab=A}
C {devices/lab_pin.sym} 7900 -130 0 1 {name=l422 lab=VDD}
C {devices/lab_pin.sym} 7900 -100 0 1 {name=l423 lab=VDD}
C {devices/lab_pin.sym} 7900 -70 0 1 {name=l424 lab=PB}
C {sky130_fd_pr/pfet_01v8.sym} 7880 40 0 0 {name=M107 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7860 40 0 0 {name=l425 lab=DB}
C {devices/lab_pin.sym} 7900 10 0 1 {name=l426 lab=VDD}
C {devices/lab_pin.sym} 7900 40 0 1 {name=l427 lab=VDD}
C {devices/lab_pin.sym} 7900 70 0 1 {name=l428 lab=PB}
C {sky130_fd_pr/nfet_01v8.sym} 8120 -240 0 0 {name=M108 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8100 -240 0 0 {name=l429 lab=WEN}
C {devices/lab_pin.sym} 8140 -270 0 1 {name=l430 lab=PB}
C {devices/lab_pin.sym} 8140 -240 0 1 {name=l431 lab=VSS}
C {devices/lab_pin.sym} 8140 -210 0 1 {name=l432 lab=GS1}
C {sky130_fd_pr/nfet_01v8.sym} 8120 -100 0 0 {name=M109 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8100 -100 0 0 {name=l433 lab=A}
C {devices/lab_pin.sym} 8140 -130 0 1 {name=l434 lab=GS1}
C {devices/lab_pin.sym} 8140 -100 0 1 {name=l435 lab=VSS}
C {devices/lab_pin.sym} 8140 -70 0 1 {name=l436 lab=GS2}
C {sky130_fd_pr/nfet_01v8.sym} 8120 40 0 0 {name=M110 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8100 40 0 0 {name=l437 lab=DB}
C {devices/lab_pin.sym} 8140 10 0 1 {name=l438 lab=GS2}
C {devices/lab_pin.sym} 8140 40 0 1 {name=l439 lab=VSS}
C {devices/lab_pin.sym} 8140 70 0 1 {name=l440 lab=VSS}

T {output taper: 16 row drivers and 6.5 fF} 8480 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 8520 -240 0 0 {name=M111 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8500 -240 0 0 {name=l441 lab=PB}
C {devices/lab_pin.sym} 8540 -270 0 1 {name=l442 lab=VDD}
C {devices/lab_pin.sym} 8540 -240 0 1 {name=l443 lab=VDD}
C {devices/lab_pin.sym} 8540 -210 0 1 {name=l444 lab=O1}
C {sky130_fd_pr/nfet_01v8.sym} 8520 -100 0 0 {name=M112 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8500 -100 0 0 {name=l445 lab=PB}
C {devices/lab_pin.sym} 8540 -130 0 1 {name=l446 lab=O1}
C {devices/lab_pin.sym} 8540 -100 0 1 {name=l447 lab=VSS}
C {devices/lab_pin.sym} 8540 -70 0 1 {name=l448 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 8760 -240 0 0 {name=M113 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8740 -240 0 0 {name=l449 lab=O1}
C {devices/lab_pin.sym} 8780 -270 0 1 {name=l450 lab=VDD}
C {devices/lab_pin.sym} 8780 -240 0 1 {name=l451 lab=VDD}
C {devices/lab_pin.sym} 8780 -210 0 1 {name=l452 lab=O2}
C {sky130_fd_pr/nfet_01v8.sym} 8760 -100 0 0 {name=M114 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8740 -100 0 0 {name=l453 lab=O1}
C {devices/lab_pin.sym} 8780 -130 0 1 {name=l454 lab=O2}
C {devices/lab_pin.sym} 8780 -100 0 1 {name=l455 lab=VSS}
C {devices/lab_pin.sym} 8780 -70 0 1 {name=l456 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 9000 -240 0 0 {name=M115 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8980 -240 0 0 {name=l457 lab=O2}
C {devices/lab_pin.sym} 9020 -270 0 1 {name=l458 lab=VDD}
C {devices/lab_pin.sym} 9020 -240 0 1 {name=l459 lab=VDD}
C {devices/lab_pin.sym} 9020 -210 0 1 {name=l460 lab=WPULSE}
C {sky130_fd_pr/nfet_01v8.sym} 9000 -100 0 0 {name=M116 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8980 -100 0 0 {name=l461 lab=O2}
C {devices/lab_pin.sym} 9020 -130 0 1 {name=l462 lab=WPULSE}
C {devices/lab_pin.sym} 9020 -100 0 1 {name=l463 lab=VSS}
C {devices/lab_pin.sym} 9020 -70 0 1 {name=l464 lab=VSS}
