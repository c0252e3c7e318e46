v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=WEN dir=in}
T {WEN} -55 -57 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=C0 dir=in}
T {C0} -55 -37 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=C1 dir=in}
T {C1} -55 -17 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=C2 dir=in}
T {C2} -55 3 0 0 0.2 0.2 {}
L 4 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=WPULSE dir=out}
T {WPULSE} 55 23 0 1 0.2 0.2 {}
L 4 80 -50 60 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=VDD dir=inout}
T {VDD} 55 -57 0 1 0.2 0.2 {}
L 4 80 50 60 50 {}
B 5 77.5 47.5 82.5 52.5 {name=VSS dir=inout}
T {VSS} 55 43 0 1 0.2 0.2 {}
T {@symname} -55 50 0 0 0.2 0.2 {}
T {@name} -55 -85 0 0 0.2 0.2 {}
