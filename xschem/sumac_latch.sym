v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 -40 80 -40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=D dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLK dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLKB dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=Q dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {D} -55 -47 0 0 0.2 0.2 {}
T {CLK} -55 -27 0 0 0.2 0.2 {}
T {CLKB} -55 -7 0 0 0.2 0.2 {}
T {Q} 55 -47 0 1 0.2 0.2 {}
T {@symname} -40 20 0 0 0.2 0.2 {}
T {@name} -40 35 0 0 0.2 0.2 {}
