v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -340 120 -340 {}
L 4 -120 340 120 340 {}
L 4 -120 -340 -120 340 {}
L 4 120 -340 120 340 {}
B 5 -2.5 -362.5 2.5 -357.5 {name=VDD dir=inout}
L 4 0 -360 0 -340 {}
T {VDD} 5 -335 0 0 0.2 0.2 {}
B 5 -2.5 357.5 2.5 362.5 {name=VSS dir=inout}
L 4 0 360 0 340 {}
T {VSS} 5 315 0 0 0.2 0.2 {}
B 5 -142.5 -302.5 -137.5 -297.5 {name=CLK dir=in}
L 4 -140 -300 -120 -300 {}
T {CLK} -115 -307 0 0 0.2 0.2 {}
B 5 -142.5 -282.5 -137.5 -277.5 {name=DRVEN dir=in}
L 4 -140 -280 -120 -280 {}
T {DRVEN} -115 -287 0 0 0.2 0.2 {}
B 5 -142.5 -262.5 -137.5 -257.5 {name=CH dir=in}
L 4 -140 -260 -120 -260 {}
T {CH} -115 -267 0 0 0.2 0.2 {}
B 5 -142.5 -242.5 -137.5 -237.5 {name=POL0 dir=in}
L 4 -140 -240 -120 -240 {}
T {POL0} -115 -247 0 0 0.2 0.2 {}
B 5 -142.5 -222.5 -137.5 -217.5 {name=POL1 dir=in}
L 4 -140 -220 -120 -220 {}
T {POL1} -115 -227 0 0 0.2 0.2 {}
B 5 -142.5 -202.5 -137.5 -197.5 {name=POL2 dir=in}
L 4 -140 -200 -120 -200 {}
T {POL2} -115 -207 0 0 0.2 0.2 {}
B 5 -142.5 -182.5 -137.5 -177.5 {name=POL3 dir=in}
L 4 -140 -180 -120 -180 {}
T {POL3} -115 -187 0 0 0.2 0.2 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=POL4 dir=in}
L 4 -140 -160 -120 -160 {}
T {POL4} -115 -167 0 0 0.2 0.2 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=POL5 dir=in}
L 4 -140 -140 -120 -140 {}
T {POL5} -115 -147 0 0 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=POL6 dir=in}
L 4 -140 -120 -120 -120 {}
T {POL6} -115 -127 0 0 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=POL7 dir=in}
L 4 -140 -100 -120 -100 {}
T {POL7} -115 -107 0 0 0.2 0.2 {}
B 5 137.5 -312.5 142.5 -307.5 {name=G0IP dir=out}
L 4 120 -310 140 -310 {}
T {G0IP} 115 -317 0 1 0.2 0.2 {}
B 5 137.5 -292.5 142.5 -287.5 {name=G0IN dir=out}
L 4 120 -290 140 -290 {}
T {G0IN} 115 -297 0 1 0.2 0.2 {}
B 5 137.5 -272.5 142.5 -267.5 {name=G0QP dir=out}
L 4 120 -270 140 -270 {}
T {G0QP} 115 -277 0 1 0.2 0.2 {}
B 5 137.5 -252.5 142.5 -247.5 {name=G0QN dir=out}
L 4 120 -250 140 -250 {}
T {G0QN} 115 -257 0 1 0.2 0.2 {}
B 5 137.5 -232.5 142.5 -227.5 {name=G1IP dir=out}
L 4 120 -230 140 -230 {}
T {G1IP} 115 -237 0 1 0.2 0.2 {}
B 5 137.5 -212.5 142.5 -207.5 {name=G1IN dir=out}
L 4 120 -210 140 -210 {}
T {G1IN} 115 -217 0 1 0.2 0.2 {}
B 5 137.5 -192.5 142.5 -187.5 {name=G1QP dir=out}
L 4 120 -190 140 -190 {}
T {G1QP} 115 -197 0 1 0.2 0.2 {}
B 5 137.5 -172.5 142.5 -167.5 {name=G1QN dir=out}
L 4 120 -170 140 -170 {}
T {G1QN} 115 -177 0 1 0.2 0.2 {}
B 5 137.5 -152.5 142.5 -147.5 {name=G2IP dir=out}
L 4 120 -150 140 -150 {}
T {G2IP} 115 -157 0 1 0.2 0.2 {}
B 5 137.5 -132.5 142.5 -127.5 {name=G2IN dir=out}
L 4 120 -130 140 -130 {}
T {G2IN} 115 -137 0 1 0.2 0.2 {}
B 5 137.5 -112.5 142.5 -107.5 {name=G2QP dir=out}
L 4 120 -110 140 -110 {}
T {G2QP} 115 -117 0 1 0.2 0.2 {}
B 5 137.5 -92.5 142.5 -87.5 {name=G2QN dir=out}
L 4 120 -90 140 -90 {}
T {G2QN} 115 -97 0 1 0.2 0.2 {}
B 5 137.5 -72.5 142.5 -67.5 {name=G3IP dir=out}
L 4 120 -70 140 -70 {}
T {G3IP} 115 -77 0 1 0.2 0.2 {}
B 5 137.5 -52.5 142.5 -47.5 {name=G3IN dir=out}
L 4 120 -50 140 -50 {}
T {G3IN} 115 -57 0 1 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=G3QP dir=out}
L 4 120 -30 140 -30 {}
T {G3QP} 115 -37 0 1 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=G3QN dir=out}
L 4 120 -10 140 -10 {}
T {G3QN} 115 -17 0 1 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=G4IP dir=out}
L 4 120 10 140 10 {}
T {G4IP} 115 3 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=G4IN dir=out}
L 4 120 30 140 30 {}
T {G4IN} 115 23 0 1 0.2 0.2 {}
B 5 137.5 47.5 142.5 52.5 {name=G4QP dir=out}
L 4 120 50 140 50 {}
T {G4QP} 115 43 0 1 0.2 0.2 {}
B 5 137.5 67.5 142.5 72.5 {name=G4QN dir=out}
L 4 120 70 140 70 {}
T {G4QN} 115 63 0 1 0.2 0.2 {}
B 5 137.5 87.5 142.5 92.5 {name=G5IP dir=out}
L 4 120 90 140 90 {}
T {G5IP} 115 83 0 1 0.2 0.2 {}
B 5 137.5 107.5 142.5 112.5 {name=G5IN dir=out}
L 4 120 110 140 110 {}
T {G5IN} 115 103 0 1 0.2 0.2 {}
B 5 137.5 127.5 142.5 132.5 {name=G5QP dir=out}
L 4 120 130 140 130 {}
T {G5QP} 115 123 0 1 0.2 0.2 {}
B 5 137.5 147.5 142.5 152.5 {name=G5QN dir=out}
L 4 120 150 140 150 {}
T {G5QN} 115 143 0 1 0.2 0.2 {}
B 5 137.5 167.5 142.5 172.5 {name=G6IP dir=out}
L 4 120 170 140 170 {}
T {G6IP} 115 163 0 1 0.2 0.2 {}
B 5 137.5 187.5 142.5 192.5 {name=G6IN dir=out}
L 4 120 190 140 190 {}
T {G6IN} 115 183 0 1 0.2 0.2 {}
B 5 137.5 207.5 142.5 212.5 {name=G6QP dir=out}
L 4 120 210 140 210 {}
T {G6QP} 115 203 0 1 0.2 0.2 {}
B 5 137.5 227.5 142.5 232.5 {name=G6QN dir=out}
L 4 120 230 140 230 {}
T {G6QN} 115 223 0 1 0.2 0.2 {}
B 5 137.5 247.5 142.5 252.5 {name=G7IP dir=out}
L 4 120 250 140 250 {}
T {G7IP} 115 243 0 1 0.2 0.2 {}
B 5 137.5 267.5 142.5 272.5 {name=G7IN dir=out}
L 4 120 270 140 270 {}
T {G7IN} 115 263 0 1 0.2 0.2 {}
B 5 137.5 287.5 142.5 292.5 {name=G7QP dir=out}
L 4 120 290 140 290 {}
T {G7QP} 115 283 0 1 0.2 0.2 {}
B 5 137.5 307.5 142.5 312.5 {name=G7QN dir=out}
L 4 120 310 140 310 {}
T {G7QN} 115 303 0 1 0.2 0.2 {}
T {@symname} -55 -8 0 0 0.3 0.3 {}
T {@name} 125 -360 0 0 0.2 0.2 {}
