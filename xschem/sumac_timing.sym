v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -160 80 160 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 80 -140 100 -140 {}
L 4 80 -120 100 -120 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=CLK dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=WE dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=CE dir=in}
B 5 97.5 -142.5 102.5 -137.5 {name=CLKL dir=out}
B 5 97.5 -122.5 102.5 -117.5 {name=CLKLB dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=PREB dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=REN dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=DRWL dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=SAE dir=out}
B 5 97.5 17.5 102.5 22.5 {name=WEN dir=out}
B 5 97.5 57.5 102.5 62.5 {name=TRBL dir=inout}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
T {CLK} -75 -147 0 0 0.2 0.2 {}
T {WE} -75 -127 0 0 0.2 0.2 {}
T {CE} -75 -107 0 0 0.2 0.2 {}
T {CLKL} 75 -147 0 1 0.2 0.2 {}
T {CLKLB} 75 -127 0 1 0.2 0.2 {}
T {PREB} 75 -87 0 1 0.2 0.2 {}
T {REN} 75 -67 0 1 0.2 0.2 {}
T {DRWL} 75 -47 0 1 0.2 0.2 {}
T {SAE} 75 -27 0 1 0.2 0.2 {}
T {WEN} 75 13 0 1 0.2 0.2 {}
T {TRBL} 75 53 0 1 0.2 0.2 {}
T {@symname} -40 100 0 0 0.2 0.2 {}
T {@name} -40 115 0 0 0.2 0.2 {}
