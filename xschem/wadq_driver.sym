v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 -120 80 120 80 {}
L 4 -120 -80 -120 80 {}
L 4 120 -80 120 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 -100 0 -80 {}
T {VDD} 5 -75 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 100 0 80 {}
T {VSS} 5 55 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=CLK dir=in}
L 4 -140 -40 -120 -40 {}
T {CLK} -115 -47 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=CH dir=in}
L 4 -140 0 -120 0 {}
T {CH} -115 -7 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=POL dir=in}
L 4 -140 40 -120 40 {}
T {POL} -115 33 0 0 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=GIP dir=out}
L 4 120 -60 140 -60 {}
T {GIP} 115 -67 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=GIN dir=out}
L 4 120 -20 140 -20 {}
T {GIN} 115 -27 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=GQP dir=out}
L 4 120 20 140 20 {}
T {GQP} 115 13 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=GQN dir=out}
L 4 120 60 140 60 {}
T {GQN} 115 53 0 1 0.2 0.2 {}
T {@symname} -55 -8 0 0 0.3 0.3 {}
T {@name} 125 -100 0 0 0.2 0.2 {}
