v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -80 60 80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A0 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A1 dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=P0 dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=P1 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=P2 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=P3 dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {A0} -55 -47 0 0 0.2 0.2 {}
T {A1} -55 -27 0 0 0.2 0.2 {}
T {P0} 55 -67 0 1 0.2 0.2 {}
T {P1} 55 -47 0 1 0.2 0.2 {}
T {P2} 55 -27 0 1 0.2 0.2 {}
T {P3} 55 -7 0 1 0.2 0.2 {}
T {@symname} -40 40 0 0 0.2 0.2 {}
T {@name} -40 55 0 0 0.2 0.2 {}
