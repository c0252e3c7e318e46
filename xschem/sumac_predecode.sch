v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-to-four address predecoder} 0 -460 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -340 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} 0 -300 0 0 {name=p2 lab=A1}
C {devices/opin.sym} 0 -260 0 0 {name=p3 lab=P0}
C {devices/opin.sym} 0 -220 0 0 {name=p4 lab=P1}
C {devices/opin.sym} 0 -180 0 0 {name=p5 lab=P2}
C {devices/opin.sym} 0 -140 0 0 {name=p6 lab=P3}
C {devices/iopin.sym} 0 -100 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 -60 0 0 {name=p8 lab=VSS}

T {complements, each drives two NAND inputs} 200 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -300 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l1 lab=A0}
C {devices/lab_pin.sym} 260 -330 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l4 lab=A0B}
C {sky130_fd_pr/nfet_01v8.sym} 240 -160 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l5 lab=A0}
C {devices/lab_pin.sym} 260 -190 0 1 {name=l6 lab=A0B}
C {devices/lab_pin.sym} 260 -160 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 260 -130 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l9 lab=A1}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l12 lab=A1B}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l13 lab=A1}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l14 lab=A1B}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l16 lab=VSS}

T {P0: NAND2 and output inverter} 560 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l17 lab=A0B}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l20 lab=NP0}
C {sky130_fd_pr/pfet_01v8.sym} 720 -300 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l21 lab=A1B}
C {devices/lab_pin.sym} 740 -330 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 740 -300 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 740 -270 0 1 {name=l24 lab=NP0}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l25 lab=A0B}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l26 lab=NP0}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l28 lab=SP0}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l29 lab=A1B}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l30 lab=SP0}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 -300 0 0 {name=M9 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -300 0 0 {name=l33 lab=NP0}
C {devices/lab_pin.sym} 880 -330 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 880 -300 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 880 -270 0 1 {name=l36 lab=P0}
C {sky130_fd_pr/nfet_01v8.sym} 860 -160 0 0 {name=M10 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -160 0 0 {name=l37 lab=NP0}
C {devices/lab_pin.sym} 880 -190 0 1 {name=l38 lab=P0}
C {devices/lab_pin.sym} 880 -160 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 880 -130 0 1 {name=l40 lab=VSS}
T {stacked pair doubled to match the single pull-up} 620 -100 0 0 0.2 0.2 {}
T {drives four row drivers and 6.5 fF of wire} 880 -220 0 0 0.2 0.2 {}

T {P1: NAND2 and output inverter} 1040 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -300 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -300 0 0 {name=l41 lab=A0}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1100 -300 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l44 lab=NP1}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l45 lab=A1B}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l48 lab=NP1}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -160 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -160 0 0 {name=l49 lab=A0}
C {devices/lab_pin.sym} 1100 -190 0 1 {name=l50 lab=NP1}
C {devices/lab_pin.sym} 1100 -160 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l52 lab=SP1}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -40 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -40 0 0 {name=l53 lab=A1B}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l54 lab=SP1}
C {devices/lab_pin.sym} 1100 -40 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1100 -10 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -300 0 0 {name=M15 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l57 lab=NP1}
C {devices/lab_pin.sym} 1360 -330 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1360 -300 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1360 -270 0 1 {name=l60 lab=P1}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -160 0 0 {name=M16 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -160 0 0 {name=l61 lab=NP1}
C {devices/lab_pin.sym} 1360 -190 0 1 {name=l62 lab=P1}
C {devices/lab_pin.sym} 1360 -160 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1360 -130 0 1 {name=l64 lab=VSS}

T {P2: NAND2 and output inverter} 1520 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -300 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -300 0 0 {name=l65 lab=A0B}
C {devices/lab_pin.sym} 1580 -330 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1580 -300 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1580 -270 0 1 {name=l68 lab=NP2}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -300 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -300 0 0 {name=l69 lab=A1}
C {devices/lab_pin.sym} 1700 -330 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 1700 -300 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1700 -270 0 1 {name=l72 lab=NP2}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -160 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -160 0 0 {name=l73 lab=A0B}
C {devices/lab_pin.sym} 1580 -190 0 1 {name=l74 lab=NP2}
C {devices/lab_pin.sym} 1580 -160 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1580 -130 0 1 {name=l76 lab=SP2}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -40 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -40 0 0 {name=l77 lab=A1}
C {devices/lab_pin.sym} 1580 -70 0 1 {name=l78 lab=SP2}
C {devices/lab_pin.sym} 1580 -40 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1580 -10 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -300 0 0 {name=M21 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -300 0 0 {name=l81 lab=NP2}
C {devices/lab_pin.sym} 1840 -330 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1840 -300 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1840 -270 0 1 {name=l84 lab=P2}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -160 0 0 {name=M22 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -160 0 0 {name=l85 lab=NP2}
C {devices/lab_pin.sym} 1840 -190 0 1 {name=l86 lab=P2}
C {devices/lab_pin.sym} 1840 -160 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1840 -130 0 1 {name=l88 lab=VSS}

T {P3: NAND2 and output inverter} 2000 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -300 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l89 lab=A0}
C {devices/lab_pin.sym} 2060 -330 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 2060 -300 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 2060 -270 0 1 {name=l92 lab=NP3}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -300 0 0 {name=M24 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -300 0 0 {name=l93 lab=A1}
C {devices/lab_pin.sym} 2180 -330 0 1 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 2180 -300 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 2180 -270 0 1 {name=l96 lab=NP3}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -160 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -160 0 0 {name=l97 lab=A0}
C {devices/lab_pin.sym} 2060 -190 0 1 {name=l98 lab=NP3}
C {devices/lab_pin.sym} 2060 -160 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 2060 -130 0 1 {name=l100 lab=SP3}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -40 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -40 0 0 {name=l101 lab=A1}
C {devices/lab_pin.sym} 2060 -70 0 1 {name=l102 lab=SP3}
C {devices/lab_pin.sym} 2060 -40 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 2060 -10 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=M27 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l105 lab=NP3}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=l108 lab=P3}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -160 0 0 {name=M28 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -160 0 0 {name=l109 lab=NP3}
C {devices/lab_pin.sym} 2320 -190 0 1 {name=l110 lab=P3}
C {devices/lab_pin.sym} 2320 -160 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l112 lab=VSS}
