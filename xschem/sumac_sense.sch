v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Read sense tile: precharge, dummy read bitline, StrongARM, SR latch, output driver} 0 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -500 0 0 {name=p1 lab=RBL}
C {devices/iopin.sym} 0 -460 0 0 {name=p2 lab=DRBL}
C {devices/ipin.sym} 0 -420 0 0 {name=p3 lab=DRWL}
C {devices/ipin.sym} 0 -380 0 0 {name=p4 lab=PREB}
C {devices/ipin.sym} 0 -340 0 0 {name=p5 lab=SAE}
C {devices/opin.sym} 0 -300 0 0 {name=p6 lab=DOUT}
C {devices/iopin.sym} 0 -260 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 -220 0 0 {name=p8 lab=VSS}

T {bitline precharge while PREB is low,
the same pfet on both lines so that
their loads stay equal; minimum width,
since 10 ns restores either line} 200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -440 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -440 0 0 {name=l1 lab=PREB}
C {devices/lab_pin.sym} 260 -470 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 260 -440 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 260 -410 0 1 {name=l4 lab=RBL}
C {sky130_fd_pr/pfet_01v8.sym} 240 -300 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l5 lab=PREB}
C {devices/lab_pin.sym} 260 -330 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l8 lab=DRBL}

T {dummy read stack: two copies of the
cell's read stack in series, a read nfet
(0.42/0.35) over a QB pull-down (0.84/0.15);
only the top one takes DRWL, and the lower
read nfet is lengthened to 0.9 so that DRBL
falls at 0.46 to 0.55 of a stored 1's RBL
slope in the core at every corner} 440 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -440 0 0 {name=M3 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -440 0 0 {name=l9 lab=DRWL}
C {devices/lab_pin.sym} 500 -470 0 1 {name=l10 lab=DRBL}
C {devices/lab_pin.sym} 500 -440 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 500 -410 0 1 {name=l12 lab=DA}
C {sky130_fd_pr/nfet_01v8.sym} 480 -300 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l14 lab=DA}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l16 lab=DB}
C {sky130_fd_pr/nfet_01v8.sym} 480 -160 0 0 {name=M5 W=0.42 L=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -160 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 500 -190 0 1 {name=l18 lab=DB}
C {devices/lab_pin.sym} 500 -160 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l20 lab=DC}
C {sky130_fd_pr/nfet_01v8.sym} 480 -20 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -20 0 0 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 500 -50 0 1 {name=l126 lab=DC}
C {devices/lab_pin.sym} 500 -20 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 500 10 0 1 {name=l128 lab=VSS}

T {junction load of the 15 other
read nfet drains on a bitline,
summed into one off device} 680 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -440 0 0 {name=M6 W=6.3 L=0.35 nf=1 mult=1 ad=1.827 pd=21.3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -440 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 740 -470 0 1 {name=l22 lab=DRBL}
C {devices/lab_pin.sym} 740 -440 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 740 -410 0 1 {name=l24 lab=VSS}

T {StrongARM input pair, 3 um2 each,
drawn as two 1.5/1 fingers: the drawn
tile gave 9.8 mV offset sigma at 1.5 um2;
the tail switch is half the old size} 920 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -440 0 0 {name=M7 W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -440 0 0 {name=l25 lab=RBL}
C {devices/lab_pin.sym} 980 -470 0 1 {name=l26 lab=X1}
C {devices/lab_pin.sym} 980 -440 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 980 -410 0 1 {name=l28 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 960 -300 0 0 {name=M8 W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l29 lab=DRBL}
C {devices/lab_pin.sym} 980 -330 0 1 {name=l30 lab=X2}
C {devices/lab_pin.sym} 980 -300 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 980 -270 0 1 {name=l32 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 960 -160 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -160 0 0 {name=l33 lab=SAE}
C {devices/lab_pin.sym} 980 -190 0 1 {name=l34 lab=TAIL}
C {devices/lab_pin.sym} 980 -160 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 980 -130 0 1 {name=l36 lab=VSS}

T {nfet latch pair, 0.5 um2 each: the input
pair gains 2.4 to 3 ahead of it at 1.4 V;
more area costs read energy on 17 tiles} 1160 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -440 0 0 {name=M10 W=2 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l37 lab=OUTD}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l38 lab=OUTR}
C {devices/lab_pin.sym} 1220 -440 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 -410 0 1 {name=l40 lab=X1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=M11 W=2 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l41 lab=OUTR}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l42 lab=OUTD}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l44 lab=X2}

T {dummy ends of the StrongARM nfet
strips, gate and outer end on VSS so
that only the drain shared with the
latch nfet loads each output} 1160 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -120 0 0 {name=M33 W=1 L=0.25 nf=1 ad=0.15 pd=1.3 as=0.29 ps=2.58 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -120 0 0 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l130 lab=OUTR}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 20 0 0 {name=M34 W=1 L=0.25 nf=1 ad=0.15 pd=1.3 as=0.29 ps=2.58 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 20 0 0 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 1220 -10 0 1 {name=l134 lab=OUTR}
C {devices/lab_pin.sym} 1220 20 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=M35 W=1 L=0.25 nf=1 ad=0.15 pd=1.3 as=0.29 ps=2.58 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l138 lab=OUTD}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M36 W=1 L=0.25 nf=1 ad=0.15 pd=1.3 as=0.29 ps=2.58 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l142 lab=OUTD}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l144 lab=VSS}

T {pfet latch pair, small: its offset
is divided by 14 or more at 1.4 V} 1400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -440 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -440 0 0 {name=l45 lab=OUTD}
C {devices/lab_pin.sym} 1460 -470 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1460 -440 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1460 -410 0 1 {name=l48 lab=OUTR}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -300 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l49 lab=OUTR}
C {devices/lab_pin.sym} 1460 -330 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1460 -300 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1460 -270 0 1 {name=l52 lab=OUTD}

T {StrongARM reset of the outputs while SAE
is low; X1 and X2 recharge through the
latch nfets, which saves their own reset} 1640 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -440 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -440 0 0 {name=l53 lab=SAE}
C {devices/lab_pin.sym} 1700 -470 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1700 -440 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1700 -410 0 1 {name=l56 lab=OUTR}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -300 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -300 0 0 {name=l57 lab=SAE}
C {devices/lab_pin.sym} 1700 -330 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1700 -300 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1700 -270 0 1 {name=l60 lab=OUTD}

T {minimum buffers on the StrongARM outputs:
both outputs see the same load whatever
the SR latch holds, which would otherwise
add a systematic 11 mV offset} 1880 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -440 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -440 0 0 {name=l69 lab=OUTD}
C {devices/lab_pin.sym} 1940 -470 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 1940 -440 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1940 -410 0 1 {name=l72 lab=S}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -300 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -300 0 0 {name=l73 lab=OUTD}
C {devices/lab_pin.sym} 1940 -330 0 1 {name=l74 lab=S}
C {devices/lab_pin.sym} 1940 -300 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1940 -270 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -160 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -160 0 0 {name=l77 lab=OUTR}
C {devices/lab_pin.sym} 1940 -190 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 1940 -160 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1940 -130 0 1 {name=l80 lab=R}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -20 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -20 0 0 {name=l81 lab=OUTR}
C {devices/lab_pin.sym} 1940 -50 0 1 {name=l82 lab=R}
C {devices/lab_pin.sym} 1940 -20 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1940 10 0 1 {name=l84 lab=VSS}

T {SR latch, Q = NOR(R, QB), holds the
result while the StrongARM resets} 2120 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -440 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -440 0 0 {name=l85 lab=R}
C {devices/lab_pin.sym} 2180 -470 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 2180 -440 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 2180 -410 0 1 {name=l88 lab=N1}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -300 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -300 0 0 {name=l89 lab=QB}
C {devices/lab_pin.sym} 2180 -330 0 1 {name=l90 lab=N1}
C {devices/lab_pin.sym} 2180 -300 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 2180 -270 0 1 {name=l92 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -160 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -160 0 0 {name=l93 lab=R}
C {devices/lab_pin.sym} 2180 -190 0 1 {name=l94 lab=Q}
C {devices/lab_pin.sym} 2180 -160 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 2180 -130 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -20 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -20 0 0 {name=l97 lab=QB}
C {devices/lab_pin.sym} 2180 -50 0 1 {name=l98 lab=Q}
C {devices/lab_pin.sym} 2180 -20 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 2180 10 0 1 {name=l100 lab=VSS}

T {SR latch, QB = NOR(S, Q)} 2360 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -440 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -440 0 0 {name=l101 lab=S}
C {devices/lab_pin.sym} 2420 -470 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 2420 -440 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 2420 -410 0 1 {name=l104 lab=N2}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l105 lab=Q}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l106 lab=N2}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l108 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -160 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -160 0 0 {name=l109 lab=S}
C {devices/lab_pin.sym} 2420 -190 0 1 {name=l110 lab=QB}
C {devices/lab_pin.sym} 2420 -160 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -20 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -20 0 0 {name=l113 lab=Q}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l114 lab=QB}
C {devices/lab_pin.sym} 2420 -20 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2420 10 0 1 {name=l116 lab=VSS}

T {output driver, 20 fF of pad-side
buffer and wire; DOUT = 1 when the
cell stores Q = 1} 2600 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -440 0 0 {name=M30 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -440 0 0 {name=l117 lab=QB}
C {devices/lab_pin.sym} 2660 -470 0 1 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 2660 -440 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 2660 -410 0 1 {name=l120 lab=DOUT}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -300 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -300 0 0 {name=l121 lab=QB}
C {devices/lab_pin.sym} 2660 -330 0 1 {name=l122 lab=DOUT}
C {devices/lab_pin.sym} 2660 -300 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2660 -270 0 1 {name=l124 lab=VSS}
