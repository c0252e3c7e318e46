v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 -60 90 60 90 {}
L 4 -60 -90 -60 90 {}
L 4 60 -90 60 90 {}
L 4 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=PL dir=in}
T {PL} -55 -77 0 0 0.2 0.2 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=PH dir=in}
T {PH} -55 -57 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=REN dir=in}
T {REN} -55 -37 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=WPULSE dir=in}
T {WPULSE} -55 -17 0 0 0.2 0.2 {}
L 4 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=RWL dir=out}
T {RWL} 55 3 0 1 0.2 0.2 {}
L 4 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=WWL dir=out}
T {WWL} 55 23 0 1 0.2 0.2 {}
L 4 80 50 60 50 {}
B 5 77.5 47.5 82.5 52.5 {name=WWLB dir=out}
T {WWLB} 55 43 0 1 0.2 0.2 {}
L 4 80 -70 60 -70 {}
B 5 77.5 -72.5 82.5 -67.5 {name=VDD dir=inout}
T {VDD} 55 -77 0 1 0.2 0.2 {}
L 4 80 70 60 70 {}
B 5 77.5 67.5 82.5 72.5 {name=VSS dir=inout}
T {VSS} 55 63 0 1 0.2 0.2 {}
T {@symname} -55 70 0 0 0.2 0.2 {}
T {@name} -55 -105 0 0 0.2 0.2 {}
