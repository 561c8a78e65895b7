v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -730 140 -730 {}
L 4 -140 730 140 730 {}
L 4 -140 -730 -140 730 {}
L 4 140 -730 140 730 {}
L 4 -160 -710 -140 -710 {}
B 5 -162.5 -712.5 -157.5 -707.5 {name=VG1 dir=inout}
T {VG1} -135 -716 0 0 0.15 0.15 {}
L 4 -160 -690 -140 -690 {}
B 5 -162.5 -692.5 -157.5 -687.5 {name=VG2 dir=inout}
T {VG2} -135 -696 0 0 0.15 0.15 {}
L 4 -160 -670 -140 -670 {}
B 5 -162.5 -672.5 -157.5 -667.5 {name=VCAS dir=in}
T {VCAS} -135 -676 0 0 0.15 0.15 {}
L 4 -160 -650 -140 -650 {}
B 5 -162.5 -652.5 -157.5 -647.5 {name=R1C0IP dir=in}
T {R1C0IP} -135 -656 0 0 0.15 0.15 {}
L 4 -160 -630 -140 -630 {}
B 5 -162.5 -632.5 -157.5 -627.5 {name=R1C0IN dir=in}
T {R1C0IN} -135 -636 0 0 0.15 0.15 {}
L 4 -160 -610 -140 -610 {}
B 5 -162.5 -612.5 -157.5 -607.5 {name=R1C0QP dir=in}
T {R1C0QP} -135 -616 0 0 0.15 0.15 {}
L 4 -160 -590 -140 -590 {}
B 5 -162.5 -592.5 -157.5 -587.5 {name=R1C0QN dir=in}
T {R1C0QN} -135 -596 0 0 0.15 0.15 {}
L 4 -160 -570 -140 -570 {}
B 5 -162.5 -572.5 -157.5 -567.5 {name=R1C1IP dir=in}
T {R1C1IP} -135 -576 0 0 0.15 0.15 {}
L 4 -160 -550 -140 -550 {}
B 5 -162.5 -552.5 -157.5 -547.5 {name=R1C1IN dir=in}
T {R1C1IN} -135 -556 0 0 0.15 0.15 {}
L 4 -160 -530 -140 -530 {}
B 5 -162.5 -532.5 -157.5 -527.5 {name=R1C1QP dir=in}
T {R1C1QP} -135 -536 0 0 0.15 0.15 {}
L 4 -160 -510 -140 -510 {}
B 5 -162.5 -512.5 -157.5 -507.5 {name=R1C1QN dir=in}
T {R1C1QN} -135 -516 0 0 0.15 0.15 {}
L 4 -160 -490 -140 -490 {}
B 5 -162.5 -492.5 -157.5 -487.5 {name=R1C2IP dir=in}
T {R1C2IP} -135 -496 0 0 0.15 0.15 {}
L 4 -160 -470 -140 -470 {}
B 5 -162.5 -472.5 -157.5 -467.5 {name=R1C2IN dir=in}
T {R1C2IN} -135 -476 0 0 0.15 0.15 {}
L 4 -160 -450 -140 -450 {}
B 5 -162.5 -452.5 -157.5 -447.5 {name=R1C2QP dir=in}
T {R1C2QP} -135 -456 0 0 0.15 0.15 {}
L 4 -160 -430 -140 -430 {}
B 5 -162.5 -432.5 -157.5 -427.5 {name=R1C2QN dir=in}
T {R1C2QN} -135 -436 0 0 0.15 0.15 {}
L 4 -160 -410 -140 -410 {}
B 5 -162.5 -412.5 -157.5 -407.5 {name=R1C3IP dir=in}
T {R1C3IP} -135 -416 0 0 0.15 0.15 {}
L 4 -160 -390 -140 -390 {}
B 5 -162.5 -392.5 -157.5 -387.5 {name=R1C3IN dir=in}
T {R1C3IN} -135 -396 0 0 0.15 0.15 {}
L 4 -160 -370 -140 -370 {}
B 5 -162.5 -372.5 -157.5 -367.5 {name=R1C3QP dir=in}
T {R1C3QP} -135 -376 0 0 0.15 0.15 {}
L 4 -160 -350 -140 -350 {}
B 5 -162.5 -352.5 -157.5 -347.5 {name=R1C3QN dir=in}
T {R1C3QN} -135 -356 0 0 0.15 0.15 {}
L 4 -160 -330 -140 -330 {}
B 5 -162.5 -332.5 -157.5 -327.5 {name=R1C4IP dir=in}
T {R1C4IP} -135 -336 0 0 0.15 0.15 {}
L 4 -160 -310 -140 -310 {}
B 5 -162.5 -312.5 -157.5 -307.5 {name=R1C4IN dir=in}
T {R1C4IN} -135 -316 0 0 0.15 0.15 {}
L 4 -160 -290 -140 -290 {}
B 5 -162.5 -292.5 -157.5 -287.5 {name=R1C4QP dir=in}
T {R1C4QP} -135 -296 0 0 0.15 0.15 {}
L 4 -160 -270 -140 -270 {}
B 5 -162.5 -272.5 -157.5 -267.5 {name=R1C4QN dir=in}
T {R1C4QN} -135 -276 0 0 0.15 0.15 {}
L 4 -160 -250 -140 -250 {}
B 5 -162.5 -252.5 -157.5 -247.5 {name=R1C5IP dir=in}
T {R1C5IP} -135 -256 0 0 0.15 0.15 {}
L 4 -160 -230 -140 -230 {}
B 5 -162.5 -232.5 -157.5 -227.5 {name=R1C5IN dir=in}
T {R1C5IN} -135 -236 0 0 0.15 0.15 {}
L 4 -160 -210 -140 -210 {}
B 5 -162.5 -212.5 -157.5 -207.5 {name=R1C5QP dir=in}
T {R1C5QP} -135 -216 0 0 0.15 0.15 {}
L 4 -160 -190 -140 -190 {}
B 5 -162.5 -192.5 -157.5 -187.5 {name=R1C5QN dir=in}
T {R1C5QN} -135 -196 0 0 0.15 0.15 {}
L 4 -160 -170 -140 -170 {}
B 5 -162.5 -172.5 -157.5 -167.5 {name=R1C6IP dir=in}
T {R1C6IP} -135 -176 0 0 0.15 0.15 {}
L 4 -160 -150 -140 -150 {}
B 5 -162.5 -152.5 -157.5 -147.5 {name=R1C6IN dir=in}
T {R1C6IN} -135 -156 0 0 0.15 0.15 {}
L 4 -160 -130 -140 -130 {}
B 5 -162.5 -132.5 -157.5 -127.5 {name=R1C6QP dir=in}
T {R1C6QP} -135 -136 0 0 0.15 0.15 {}
L 4 -160 -110 -140 -110 {}
B 5 -162.5 -112.5 -157.5 -107.5 {name=R1C6QN dir=in}
T {R1C6QN} -135 -116 0 0 0.15 0.15 {}
L 4 -160 -90 -140 -90 {}
B 5 -162.5 -92.5 -157.5 -87.5 {name=R1C7IP dir=in}
T {R1C7IP} -135 -96 0 0 0.15 0.15 {}
L 4 -160 -70 -140 -70 {}
B 5 -162.5 -72.5 -157.5 -67.5 {name=R1C7IN dir=in}
T {R1C7IN} -135 -76 0 0 0.15 0.15 {}
L 4 -160 -50 -140 -50 {}
B 5 -162.5 -52.5 -157.5 -47.5 {name=R1C7QP dir=in}
T {R1C7QP} -135 -56 0 0 0.15 0.15 {}
L 4 -160 -30 -140 -30 {}
B 5 -162.5 -32.5 -157.5 -27.5 {name=R1C7QN dir=in}
T {R1C7QN} -135 -36 0 0 0.15 0.15 {}
L 4 -160 -10 -140 -10 {}
B 5 -162.5 -12.5 -157.5 -7.5 {name=R2C0IP dir=in}
T {R2C0IP} -135 -16 0 0 0.15 0.15 {}
L 4 160 -710 140 -710 {}
B 5 157.5 -712.5 162.5 -707.5 {name=R2C0IN dir=in}
T {R2C0IN} 135 -716 0 1 0.15 0.15 {}
L 4 160 -690 140 -690 {}
B 5 157.5 -692.5 162.5 -687.5 {name=R2C0QP dir=in}
T {R2C0QP} 135 -696 0 1 0.15 0.15 {}
L 4 160 -670 140 -670 {}
B 5 157.5 -672.5 162.5 -667.5 {name=R2C0QN dir=in}
T {R2C0QN} 135 -676 0 1 0.15 0.15 {}
L 4 160 -650 140 -650 {}
B 5 157.5 -652.5 162.5 -647.5 {name=R2C1IP dir=in}
T {R2C1IP} 135 -656 0 1 0.15 0.15 {}
L 4 160 -630 140 -630 {}
B 5 157.5 -632.5 162.5 -627.5 {name=R2C1IN dir=in}
T {R2C1IN} 135 -636 0 1 0.15 0.15 {}
L 4 160 -610 140 -610 {}
B 5 157.5 -612.5 162.5 -607.5 {name=R2C1QP dir=in}
T {R2C1QP} 135 -616 0 1 0.15 0.15 {}
L 4 160 -590 140 -590 {}
B 5 157.5 -592.5 162.5 -587.5 {name=R2C1QN dir=in}
T {R2C1QN} 135 -596 0 1 0.15 0.15 {}
L 4 160 -570 140 -570 {}
B 5 157.5 -572.5 162.5 -567.5 {name=R2C2IP dir=in}
T {R2C2IP} 135 -576 0 1 0.15 0.15 {}
L 4 160 -550 140 -550 {}
B 5 157.5 -552.5 162.5 -547.5 {name=R2C2IN dir=in}
T {R2C2IN} 135 -556 0 1 0.15 0.15 {}
L 4 160 -530 140 -530 {}
B 5 157.5 -532.5 162.5 -527.5 {name=R2C2QP dir=in}
T {R2C2QP} 135 -536 0 1 0.15 0.15 {}
L 4 160 -510 140 -510 {}
B 5 157.5 -512.5 162.5 -507.5 {name=R2C2QN dir=in}
T {R2C2QN} 135 -516 0 1 0.15 0.15 {}
L 4 160 -490 140 -490 {}
B 5 157.5 -492.5 162.5 -487.5 {name=R2C3IP dir=in}
T {R2C3IP} 135 -496 0 1 0.15 0.15 {}
L 4 160 -470 140 -470 {}
B 5 157.5 -472.5 162.5 -467.5 {name=R2C3IN dir=in}
T {R2C3IN} 135 -476 0 1 0.15 0.15 {}
L 4 160 -450 140 -450 {}
B 5 157.5 -452.5 162.5 -447.5 {name=R2C3QP dir=in}
T {R2C3QP} 135 -456 0 1 0.15 0.15 {}
L 4 160 -430 140 -430 {}
B 5 157.5 -432.5 162.5 -427.5 {name=R2C3QN dir=in}
T {R2C3QN} 135 -436 0 1 0.15 0.15 {}
L 4 160 -410 140 -410 {}
B 5 157.5 -412.5 162.5 -407.5 {name=R2C4IP dir=in}
T {R2C4IP} 135 -416 0 1 0.15 0.15 {}
L 4 160 -390 140 -390 {}
B 5 157.5 -392.5 162.5 -387.5 {name=R2C4IN dir=in}
T {R2C4IN} 135 -396 0 1 0.15 0.15 {}
L 4 160 -370 140 -370 {}
B 5 157.5 -372.5 162.5 -367.5 {name=R2C4QP dir=in}
T {R2C4QP} 135 -376 0 1 0.15 0.15 {}
L 4 160 -350 140 -350 {}
B 5 157.5 -352.5 162.5 -347.5 {name=R2C4QN dir=in}
T {R2C4QN} 135 -356 0 1 0.15 0.15 {}
L 4 160 -330 140 -330 {}
B 5 157.5 -332.5 162.5 -327.5 {name=R2C5IP dir=in}
T {R2C5IP} 135 -336 0 1 0.15 0.15 {}
L 4 160 -310 140 -310 {}
B 5 157.5 -312.5 162.5 -307.5 {name=R2C5IN dir=in}
T {R2C5IN} 135 -316 0 1 0.15 0.15 {}
L 4 160 -290 140 -290 {}
B 5 157.5 -292.5 162.5 -287.5 {name=R2C5QP dir=in}
T {R2C5QP} 135 -296 0 1 0.15 0.15 {}
L 4 160 -270 140 -270 {}
B 5 157.5 -272.5 162.5 -267.5 {name=R2C5QN dir=in}
T {R2C5QN} 135 -276 0 1 0.15 0.15 {}
L 4 160 -250 140 -250 {}
B 5 157.5 -252.5 162.5 -247.5 {name=R2C6IP dir=in}
T {R2C6IP} 135 -256 0 1 0.15 0.15 {}
L 4 160 -230 140 -230 {}
B 5 157.5 -232.5 162.5 -227.5 {name=R2C6IN dir=in}
T {R2C6IN} 135 -236 0 1 0.15 0.15 {}
L 4 160 -210 140 -210 {}
B 5 157.5 -212.5 162.5 -207.5 {name=R2C6QP dir=in}
T {R2C6QP} 135 -216 0 1 0.15 0.15 {}
L 4 160 -190 140 -190 {}
B 5 157.5 -192.5 162.5 -187.5 {name=R2C6QN dir=in}
T {R2C6QN} 135 -196 0 1 0.15 0.15 {}
L 4 160 -170 140 -170 {}
B 5 157.5 -172.5 162.5 -167.5 {name=R2C7IP dir=in}
T {R2C7IP} 135 -176 0 1 0.15 0.15 {}
L 4 160 -150 140 -150 {}
B 5 157.5 -152.5 162.5 -147.5 {name=R2C7IN dir=in}
T {R2C7IN} 135 -156 0 1 0.15 0.15 {}
L 4 160 -130 140 -130 {}
B 5 157.5 -132.5 162.5 -127.5 {name=R2C7QP dir=in}
T {R2C7QP} 135 -136 0 1 0.15 0.15 {}
L 4 160 -110 140 -110 {}
B 5 157.5 -112.5 162.5 -107.5 {name=R2C7QN dir=in}
T {R2C7QN} 135 -116 0 1 0.15 0.15 {}
L 4 160 -90 140 -90 {}
B 5 157.5 -92.5 162.5 -87.5 {name=OUTIP dir=inout}
T {OUTIP} 135 -96 0 1 0.15 0.15 {}
L 4 160 -70 140 -70 {}
B 5 157.5 -72.5 162.5 -67.5 {name=OUTIN dir=inout}
T {OUTIN} 135 -76 0 1 0.15 0.15 {}
L 4 160 -50 140 -50 {}
B 5 157.5 -52.5 162.5 -47.5 {name=OUTQP dir=inout}
T {OUTQP} 135 -56 0 1 0.15 0.15 {}
L 4 160 -30 140 -30 {}
B 5 157.5 -32.5 162.5 -27.5 {name=OUTQN dir=inout}
T {OUTQN} 135 -36 0 1 0.15 0.15 {}
L 4 160 10 140 10 {}
B 5 157.5 7.5 162.5 12.5 {name=TREF dir=inout}
T {TREF} 135 4 0 1 0.15 0.15 {}
L 4 160 30 140 30 {}
B 5 157.5 27.5 162.5 32.5 {name=VDD dir=in}
T {VDD} 135 24 0 1 0.15 0.15 {}
L 4 160 -10 140 -10 {}
B 5 157.5 -12.5 162.5 -7.5 {name=VSS dir=inout}
T {VSS} 135 -16 0 1 0.15 0.15 {}
T {@symname} -60 735 0 0 0.2 0.2 {}
T {@name} -135 -750 0 0 0.2 0.2 {}
