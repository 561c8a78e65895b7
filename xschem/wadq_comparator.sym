v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -100 100 100 {}
T {@symname} -80 -125 0 0 0.3 0.3 {}
T {@name} 105 -125 0 0 0.2 0.2 {}
B 5 -122.5 -77.5 -117.5 -72.5 {name=VDD dir=inout}
L 4 -120 -75 -100 -75 {}
T {VDD} -95 -80 0 0 0.2 0.2 {}
B 5 -122.5 -47.5 -117.5 -42.5 {name=VSS dir=inout}
L 4 -120 -45 -100 -45 {}
T {VSS} -95 -50 0 0 0.2 0.2 {}
B 5 -122.5 -17.5 -117.5 -12.5 {name=CLK dir=in}
L 4 -120 -15 -100 -15 {}
T {CLK} -95 -20 0 0 0.2 0.2 {}
B 5 -122.5 12.5 -117.5 17.5 {name=SWAP dir=in}
L 4 -120 15 -100 15 {}
T {SWAP} -95 10 0 0 0.2 0.2 {}
B 5 -122.5 42.5 -117.5 47.5 {name=INP dir=in}
L 4 -120 45 -100 45 {}
T {INP} -95 40 0 0 0.2 0.2 {}
B 5 -122.5 72.5 -117.5 77.5 {name=INN dir=in}
L 4 -120 75 -100 75 {}
T {INN} -95 70 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
L 4 100 0 120 0 {}
T {OUT} 95 -5 0 1 0.2 0.2 {}
