v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver: WBL = D & WEN} 0 -420 0 0 0.4 0.4 {}
T {Typed out by scripts/write_path_schematics.py; edit the script, not this file.} 0 -470 0 0 0.25 0.25 {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 0 -260 0 0 {name=p2 lab=WEN}
C {devices/opin.sym} 0 -220 0 0 {name=p3 lab=WBL}
C {devices/iopin.sym} 0 -180 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 -140 0 0 {name=p5 lab=VSS}

T {NAND, WEN nearest the output} 160 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -240 0 0 {name=M1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l1 lab=WEN}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 220 -240 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l4 lab=DN}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l5 lab=D}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l8 lab=DN}
C {sky130_fd_pr/nfet_01v8.sym} 440 -240 0 0 {name=M3 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -240 0 0 {name=l9 lab=WEN}
C {devices/lab_pin.sym} 460 -270 0 1 {name=l10 lab=DN}
C {devices/lab_pin.sym} 460 -240 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 460 -210 0 1 {name=l12 lab=S1}
C {sky130_fd_pr/nfet_01v8.sym} 440 -100 0 0 {name=M4 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l13 lab=D}
C {devices/lab_pin.sym} 460 -130 0 1 {name=l14 lab=S1}
C {devices/lab_pin.sym} 460 -100 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 460 -70 0 1 {name=l16 lab=VSS}

T {WBL driver: 16 b7 write gates and 8 fF
within 0.7 ns of WEN at ss, and holds WBL
while the cells draw charge; half the
first cut, for its drain and gate charge} 800 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -240 0 0 {name=M5 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -240 0 0 {name=l17 lab=DN}
C {devices/lab_pin.sym} 860 -270 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 860 -240 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 860 -210 0 1 {name=l20 lab=WBL}
C {sky130_fd_pr/nfet_01v8.sym} 840 -100 0 0 {name=M6 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l21 lab=DN}
C {devices/lab_pin.sym} 860 -130 0 1 {name=l22 lab=WBL}
C {devices/lab_pin.sym} 860 -100 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 860 -70 0 1 {name=l24 lab=VSS}
