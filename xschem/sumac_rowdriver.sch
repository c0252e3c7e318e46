v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Row driver: RWL = PL & PH & REN, WWL = PL & PH & WPULSE, WWLB = not WWL} 0 -420 0 0 0.4 0.4 {}
T {Typed out by scripts/write_path_schematics.py; edit the script, not this file.} 0 -470 0 0 0.25 0.25 {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=PL}
C {devices/ipin.sym} 0 -260 0 0 {name=p2 lab=PH}
C {devices/ipin.sym} 0 -220 0 0 {name=p3 lab=REN}
C {devices/ipin.sym} 0 -180 0 0 {name=p4 lab=WPULSE}
C {devices/opin.sym} 0 -140 0 0 {name=p5 lab=RWL}
C {devices/opin.sym} 0 -100 0 0 {name=p6 lab=WWL}
C {devices/opin.sym} 0 -60 0 0 {name=p7 lab=WWLB}
C {devices/iopin.sym} 0 -20 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} 0 20 0 0 {name=p9 lab=VSS}

T {read NAND, REN nearest the output
because it arrives last} 160 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -240 0 0 {name=M1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l1 lab=REN}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 220 -240 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l4 lab=RB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M2 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l5 lab=PH}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l8 lab=RB}
C {sky130_fd_pr/pfet_01v8.sym} 200 40 0 0 {name=M3 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 40 0 0 {name=l9 lab=PL}
C {devices/lab_pin.sym} 220 10 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 220 40 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 220 70 0 1 {name=l12 lab=RB}
C {sky130_fd_pr/nfet_01v8.sym} 440 -240 0 0 {name=M4 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -240 0 0 {name=l13 lab=REN}
C {devices/lab_pin.sym} 460 -270 0 1 {name=l14 lab=RB}
C {devices/lab_pin.sym} 460 -240 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 460 -210 0 1 {name=l16 lab=RS1}
C {sky130_fd_pr/nfet_01v8.sym} 440 -100 0 0 {name=M5 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l17 lab=PH}
C {devices/lab_pin.sym} 460 -130 0 1 {name=l18 lab=RS1}
C {devices/lab_pin.sym} 460 -100 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 460 -70 0 1 {name=l20 lab=RS2}
C {sky130_fd_pr/nfet_01v8.sym} 440 40 0 0 {name=M6 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 40 0 0 {name=l21 lab=PL}
C {devices/lab_pin.sym} 460 10 0 1 {name=l22 lab=RS2}
C {devices/lab_pin.sym} 460 40 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 460 70 0 1 {name=l24 lab=VSS}

T {RWL driver, 17 read gates
and 11.1 fF} 800 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -240 0 0 {name=M7 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -240 0 0 {name=l25 lab=RB}
C {devices/lab_pin.sym} 860 -270 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 860 -240 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 860 -210 0 1 {name=l28 lab=RWL}
C {sky130_fd_pr/nfet_01v8.sym} 840 -100 0 0 {name=M8 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l29 lab=RB}
C {devices/lab_pin.sym} 860 -130 0 1 {name=l30 lab=RWL}
C {devices/lab_pin.sym} 860 -100 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 860 -70 0 1 {name=l32 lab=VSS}

T {write NAND: the WPULSE pfet is doubled
so that the pulse end is not late} 1200 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -240 0 0 {name=M9 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -240 0 0 {name=l33 lab=WPULSE}
C {devices/lab_pin.sym} 1260 -270 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1260 -240 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1260 -210 0 1 {name=l36 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -100 0 0 {name=M10 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l37 lab=PH}
C {devices/lab_pin.sym} 1260 -130 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1260 -100 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1260 -70 0 1 {name=l40 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 40 0 0 {name=M11 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l41 lab=PL}
C {devices/lab_pin.sym} 1260 10 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1260 40 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1260 70 0 1 {name=l44 lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -240 0 0 {name=M12 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -240 0 0 {name=l45 lab=WPULSE}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l46 lab=X}
C {devices/lab_pin.sym} 1500 -240 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1500 -210 0 1 {name=l48 lab=WS1}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -100 0 0 {name=M13 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -100 0 0 {name=l49 lab=PH}
C {devices/lab_pin.sym} 1500 -130 0 1 {name=l50 lab=WS1}
C {devices/lab_pin.sym} 1500 -100 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1500 -70 0 1 {name=l52 lab=WS2}
C {sky130_fd_pr/nfet_01v8.sym} 1480 40 0 0 {name=M14 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 40 0 0 {name=l53 lab=PL}
C {devices/lab_pin.sym} 1500 10 0 1 {name=l54 lab=WS2}
C {devices/lab_pin.sym} 1500 40 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1500 70 0 1 {name=l56 lab=VSS}

T {WWL taper} 1840 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -240 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 -240 0 0 {name=l57 lab=X}
C {devices/lab_pin.sym} 1900 -270 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1900 -240 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1900 -210 0 1 {name=l60 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -100 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 -100 0 0 {name=l61 lab=X}
C {devices/lab_pin.sym} 1900 -130 0 1 {name=l62 lab=Y}
C {devices/lab_pin.sym} 1900 -100 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1900 -70 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -240 0 0 {name=M17 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -240 0 0 {name=l65 lab=Y}
C {devices/lab_pin.sym} 2140 -270 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 2140 -240 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 2140 -210 0 1 {name=l68 lab=Z}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -100 0 0 {name=M18 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -100 0 0 {name=l69 lab=Y}
C {devices/lab_pin.sym} 2140 -130 0 1 {name=l70 lab=Z}
C {devices/lab_pin.sym} 2140 -100 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2140 -70 0 1 {name=l72 lab=VSS}

T {WWL driver: 17 gate nfets and 11.1 fF; n/p
balanced so the pulse keeps its width. The
pull-up is high-threshold, since it is the
largest device off in standby} 2480 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2520 -240 0 0 {name=M19 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2500 -240 0 0 {name=l73 lab=Z}
C {devices/lab_pin.sym} 2540 -270 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 2540 -240 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 2540 -210 0 1 {name=l76 lab=WWL}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -100 0 0 {name=M20 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -100 0 0 {name=l77 lab=Z}
C {devices/lab_pin.sym} 2540 -130 0 1 {name=l78 lab=WWL}
C {devices/lab_pin.sym} 2540 -100 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2540 -70 0 1 {name=l80 lab=VSS}

T {WWLB path: one stage shorter, so its first
inverter is small to match the WWL delay} 2880 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -240 0 0 {name=M21 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 -240 0 0 {name=l81 lab=X}
C {devices/lab_pin.sym} 2940 -270 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 2940 -240 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 2940 -210 0 1 {name=l84 lab=G}
C {sky130_fd_pr/nfet_01v8.sym} 2920 -100 0 0 {name=M22 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 -100 0 0 {name=l85 lab=X}
C {devices/lab_pin.sym} 2940 -130 0 1 {name=l86 lab=G}
C {devices/lab_pin.sym} 2940 -100 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2940 -70 0 1 {name=l88 lab=VSS}

T {WWLB driver: 17 gate pfets
and 11.1 fF} 3280 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3320 -240 0 0 {name=M23 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -240 0 0 {name=l89 lab=G}
C {devices/lab_pin.sym} 3340 -270 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 3340 -240 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 3340 -210 0 1 {name=l92 lab=WWLB}
C {sky130_fd_pr/nfet_01v8.sym} 3320 -100 0 0 {name=M24 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -100 0 0 {name=l93 lab=G}
C {devices/lab_pin.sym} 3340 -130 0 1 {name=l94 lab=WWLB}
C {devices/lab_pin.sym} 3340 -100 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 3340 -70 0 1 {name=l96 lab=VSS}
