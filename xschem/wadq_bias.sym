v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -70 140 -70 {}
L 4 -140 70 140 70 {}
L 4 -140 -70 -140 70 {}
L 4 140 -70 140 70 {}
L 4 -160 -50 -140 -50 {}
B 5 -162.5 -52.5 -157.5 -47.5 {name=VDD dir=inout}
T {VDD} -135 -56 0 0 0.15 0.15 {}
L 4 -160 -30 -140 -30 {}
B 5 -162.5 -32.5 -157.5 -27.5 {name=VSS dir=inout}
T {VSS} -135 -36 0 0 0.15 0.15 {}
L 4 -160 -10 -140 -10 {}
B 5 -162.5 -12.5 -157.5 -7.5 {name=IBIAS dir=inout}
T {IBIAS} -135 -16 0 0 0.15 0.15 {}
L 4 160 -50 140 -50 {}
B 5 157.5 -52.5 162.5 -47.5 {name=VCAS dir=out}
T {VCAS} 135 -56 0 1 0.15 0.15 {}
L 4 160 -30 140 -30 {}
B 5 157.5 -32.5 162.5 -27.5 {name=VBP dir=out}
T {VBP} 135 -36 0 1 0.15 0.15 {}
L 4 160 -10 140 -10 {}
B 5 157.5 -12.5 162.5 -7.5 {name=VBPC dir=out}
T {VBPC} 135 -16 0 1 0.15 0.15 {}
T {@symname} -60 75 0 0 0.2 0.2 {}
T {@name} -135 -90 0 0 0.2 0.2 {}
