v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WADQ unit cell} 160 -460 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=VG}
C {ipin.sym} -300 -230 0 0 {name=p2 lab=VCAS}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=GIP}
C {ipin.sym} -300 -290 0 0 {name=p4 lab=GIN}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=GQP}
C {ipin.sym} -300 -350 0 0 {name=p6 lab=GQN}
C {iopin.sym} -150 -380 0 0 {name=p7 lab=OIP}
C {iopin.sym} -150 -410 0 0 {name=p8 lab=OIN}
C {iopin.sym} -150 -440 0 0 {name=p9 lab=OQP}
C {iopin.sym} -150 -470 0 0 {name=p10 lab=OQN}
C {iopin.sym} -150 -500 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M1 w=20u l=2.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -230 220 -260 {lab=X}
C {lab_pin.sym} 220 -260 0 0 {name=l1 sig_type=std_logic lab=X}
N 180 -200 140 -200 {lab=VG}
C {lab_pin.sym} 140 -200 0 0 {name=l2 sig_type=std_logic lab=VG}
N 220 -170 220 -140 {lab=VSS}
C {lab_pin.sym} 220 -140 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 220 -200 260 -200 {lab=VSS}
C {lab_pin.sym} 260 -200 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {source, WL 50 um2: vdss 0.22 V at ss_hot, sigma 0.66 % at ss_cold} 270 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -200 0 0 {name=M2 w=40u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -230 580 -260 {lab=S}
C {lab_pin.sym} 580 -260 0 0 {name=l5 sig_type=std_logic lab=S}
N 540 -200 500 -200 {lab=VCAS}
C {lab_pin.sym} 500 -200 0 0 {name=l6 sig_type=std_logic lab=VCAS}
N 580 -170 580 -140 {lab=X}
C {lab_pin.sym} 580 -140 0 0 {name=l7 sig_type=std_logic lab=X}
N 580 -200 620 -200 {lab=VSS}
C {lab_pin.sym} 620 -200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {cascode, wide for low Vdsat} 630 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -200 0 0 {name=M3 w=5.5u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 940 -230 940 -260 {lab=OIP}
C {lab_pin.sym} 940 -260 0 0 {name=l9 sig_type=std_logic lab=OIP}
N 900 -200 860 -200 {lab=GIP}
C {lab_pin.sym} 860 -200 0 0 {name=l10 sig_type=std_logic lab=GIP}
N 940 -170 940 -140 {lab=S}
C {lab_pin.sym} 940 -140 0 0 {name=l11 sig_type=std_logic lab=S}
N 940 -200 980 -200 {lab=VSS}
C {lab_pin.sym} 980 -200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {switch, short for its higher Vt: saturated at code 16 at ss_hot, 3.3 fF drain} 990 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -200 0 0 {name=M4 w=5.5u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 -230 1300 -260 {lab=OIN}
C {lab_pin.sym} 1300 -260 0 0 {name=l13 sig_type=std_logic lab=OIN}
N 1260 -200 1220 -200 {lab=GIN}
C {lab_pin.sym} 1220 -200 0 0 {name=l14 sig_type=std_logic lab=GIN}
N 1300 -170 1300 -140 {lab=S}
C {lab_pin.sym} 1300 -140 0 0 {name=l15 sig_type=std_logic lab=S}
N 1300 -200 1340 -200 {lab=VSS}
C {lab_pin.sym} 1340 -200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {switch, short for its higher Vt: saturated at code 16 at ss_hot, 3.3 fF drain} 1350 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -200 0 0 {name=M5 w=5.5u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1660 -230 1660 -260 {lab=OQP}
C {lab_pin.sym} 1660 -260 0 0 {name=l17 sig_type=std_logic lab=OQP}
N 1620 -200 1580 -200 {lab=GQP}
C {lab_pin.sym} 1580 -200 0 0 {name=l18 sig_type=std_logic lab=GQP}
N 1660 -170 1660 -140 {lab=S}
C {lab_pin.sym} 1660 -140 0 0 {name=l19 sig_type=std_logic lab=S}
N 1660 -200 1700 -200 {lab=VSS}
C {lab_pin.sym} 1700 -200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {switch, short for its higher Vt: saturated at code 16 at ss_hot, 3.3 fF drain} 1710 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=M6 w=5.5u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 -230 2020 -260 {lab=OQN}
C {lab_pin.sym} 2020 -260 0 0 {name=l21 sig_type=std_logic lab=OQN}
N 1980 -200 1940 -200 {lab=GQN}
C {lab_pin.sym} 1940 -200 0 0 {name=l22 sig_type=std_logic lab=GQN}
N 2020 -170 2020 -140 {lab=S}
C {lab_pin.sym} 2020 -140 0 0 {name=l23 sig_type=std_logic lab=S}
N 2020 -200 2060 -200 {lab=VSS}
C {lab_pin.sym} 2060 -200 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {switch, short for its higher Vt: saturated at code 16 at ss_hot, 3.3 fF drain} 2070 -160 0 0 0.2 0.2 {layer=8}
