v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -130 140 -130 {}
L 4 -140 130 140 130 {}
L 4 -140 -130 -140 130 {}
L 4 140 -130 140 130 {}
L 4 -160 -110 -140 -110 {}
B 5 -162.5 -112.5 -157.5 -107.5 {name=VG dir=in}
T {VG} -135 -116 0 0 0.15 0.15 {}
L 4 -160 -90 -140 -90 {}
B 5 -162.5 -92.5 -157.5 -87.5 {name=VCAS dir=in}
T {VCAS} -135 -96 0 0 0.15 0.15 {}
L 4 -160 -70 -140 -70 {}
B 5 -162.5 -72.5 -157.5 -67.5 {name=GIP dir=in}
T {GIP} -135 -76 0 0 0.15 0.15 {}
L 4 -160 -50 -140 -50 {}
B 5 -162.5 -52.5 -157.5 -47.5 {name=GIN dir=in}
T {GIN} -135 -56 0 0 0.15 0.15 {}
L 4 -160 -30 -140 -30 {}
B 5 -162.5 -32.5 -157.5 -27.5 {name=GQP dir=in}
T {GQP} -135 -36 0 0 0.15 0.15 {}
L 4 -160 -10 -140 -10 {}
B 5 -162.5 -12.5 -157.5 -7.5 {name=GQN dir=in}
T {GQN} -135 -16 0 0 0.15 0.15 {}
L 4 160 -110 140 -110 {}
B 5 157.5 -112.5 162.5 -107.5 {name=OIP dir=inout}
T {OIP} 135 -116 0 1 0.15 0.15 {}
L 4 160 -90 140 -90 {}
B 5 157.5 -92.5 162.5 -87.5 {name=OIN dir=inout}
T {OIN} 135 -96 0 1 0.15 0.15 {}
L 4 160 -70 140 -70 {}
B 5 157.5 -72.5 162.5 -67.5 {name=OQP dir=inout}
T {OQP} 135 -76 0 1 0.15 0.15 {}
L 4 160 -50 140 -50 {}
B 5 157.5 -52.5 162.5 -47.5 {name=OQN dir=inout}
T {OQN} 135 -56 0 1 0.15 0.15 {}
L 4 160 -30 140 -30 {}
B 5 157.5 -32.5 162.5 -27.5 {name=VSS dir=inout}
T {VSS} 135 -36 0 1 0.15 0.15 {}
T {@symname} -60 135 0 0 0.2 0.2 {}
T {@name} -135 -150 0 0 0.2 0.2 {}
