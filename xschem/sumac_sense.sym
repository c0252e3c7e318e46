v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -120 80 120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 80 -100 100 -100 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=RBL dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=DRBL dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=DRWL dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PREB dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=SAE dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=DOUT dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {RBL} -75 -107 0 0 0.2 0.2 {}
T {DRBL} -75 -87 0 0 0.2 0.2 {}
T {DRWL} -75 -47 0 0 0.2 0.2 {}
T {PREB} -75 -27 0 0 0.2 0.2 {}
T {SAE} -75 -7 0 0 0.2 0.2 {}
T {DOUT} 75 -107 0 1 0.2 0.2 {}
T {@symname} -40 60 0 0 0.2 0.2 {}
T {@name} -40 75 0 0 0.2 0.2 {}
