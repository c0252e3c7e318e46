v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -60 80 -60 {}
L 4 60 60 80 60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=WBL dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=RBL dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=WWL dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=WWLB dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=RWL dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=VDD dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=VSS dir=inout}
T {WBL} -55 -67 0 0 0.2 0.2 {}
T {RBL} -55 -47 0 0 0.2 0.2 {}
T {WWL} -55 -27 0 0 0.2 0.2 {}
T {WWLB} -55 -7 0 0 0.2 0.2 {}
T {RWL} -55 13 0 0 0.2 0.2 {}
T {VDD} 55 -67 0 1 0.2 0.2 {}
T {VSS} 55 53 0 1 0.2 0.2 {}
T {@symname} -55 60 0 0 0.2 0.2 {}
T {@name} -55 -95 0 0 0.2 0.2 {}
