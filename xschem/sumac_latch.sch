v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input latch, transparent while CLK is low} 0 -420 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 0 -260 0 0 {name=p2 lab=CLK}
C {devices/ipin.sym} 0 -220 0 0 {name=p3 lab=CLKB}
C {devices/opin.sym} 0 -180 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} 0 -140 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 -100 0 0 {name=p6 lab=VSS}

T {input inverter} 200 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -240 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -240 0 0 {name=l1 lab=D}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 260 -240 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 260 -210 0 1 {name=l4 lab=DB}
C {sky130_fd_pr/nfet_01v8.sym} 240 -100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l5 lab=D}
C {devices/lab_pin.sym} 260 -130 0 1 {name=l6 lab=DB}
C {devices/lab_pin.sym} 260 -100 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 260 -70 0 1 {name=l8 lab=VSS}

T {pass gate, conducts while CLK is low} 440 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -240 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -240 0 0 {name=l9 lab=CLKB}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l10 lab=DB}
C {devices/lab_pin.sym} 500 -240 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 500 -210 0 1 {name=l12 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -100 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l13 lab=CLK}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l14 lab=DB}
C {devices/lab_pin.sym} 500 -100 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l16 lab=X}

T {output inverter, drives a predecoder or a driver gate and about 10 fF of wire} 680 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -240 0 0 {name=M5 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -240 0 0 {name=l17 lab=X}
C {devices/lab_pin.sym} 740 -270 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 740 -240 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 740 -210 0 1 {name=l20 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 720 -100 0 0 {name=M6 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -100 0 0 {name=l21 lab=X}
C {devices/lab_pin.sym} 740 -130 0 1 {name=l22 lab=Q}
C {devices/lab_pin.sym} 740 -100 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 740 -70 0 1 {name=l24 lab=VSS}

T {keeper, long so that an open pass gate overrides it} 920 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -240 0 0 {name=M7 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -240 0 0 {name=l25 lab=Q}
C {devices/lab_pin.sym} 980 -270 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 980 -240 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 980 -210 0 1 {name=l28 lab=K}
C {sky130_fd_pr/nfet_01v8.sym} 960 -100 0 0 {name=M8 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -100 0 0 {name=l29 lab=Q}
C {devices/lab_pin.sym} 980 -130 0 1 {name=l30 lab=K}
C {devices/lab_pin.sym} 980 -100 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 980 -70 0 1 {name=l32 lab=VSS}

T {feedback gate, conducts while CLK is high} 1160 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -240 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -240 0 0 {name=l33 lab=CLK}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l34 lab=K}
C {devices/lab_pin.sym} 1220 -240 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=l36 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l37 lab=CLKB}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l38 lab=K}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l40 lab=X}
