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
B 5 -122.5 -92.5 -117.5 -87.5 {name=VDD dir=inout}
L 4 -120 -90 -100 -90 {}
T {VDD} -95 -95 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VSS dir=inout}
L 4 -120 -60 -100 -60 {}
T {VSS} -95 -65 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=EN dir=in}
L 4 -120 -30 -100 -30 {}
T {EN} -95 -35 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=CLK dir=in}
L 4 -120 0 -100 0 {}
T {CLK} -95 -5 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=SWAP dir=in}
L 4 -120 30 -100 30 {}
T {SWAP} -95 25 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=INP dir=in}
L 4 -120 60 -100 60 {}
T {INP} -95 55 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=INN dir=in}
L 4 -120 90 -100 90 {}
T {INN} -95 85 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
L 4 100 0 120 0 {}
T {OUT} 95 -5 0 1 0.2 0.2 {}
