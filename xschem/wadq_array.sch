v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WADQ cell array} 160 -3060 0 0 0.4 0.4 {}
C {iopin.sym} -150 -200 0 0 {name=p1 lab=VG1}
C {iopin.sym} -150 -230 0 0 {name=p2 lab=VG2}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=VCAS}
C {ipin.sym} -300 -290 0 0 {name=p4 lab=R1C0IP}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=R1C0IN}
C {ipin.sym} -300 -350 0 0 {name=p6 lab=R1C0QP}
C {ipin.sym} -300 -380 0 0 {name=p7 lab=R1C0QN}
C {ipin.sym} -300 -410 0 0 {name=p8 lab=R1C1IP}
C {ipin.sym} -300 -440 0 0 {name=p9 lab=R1C1IN}
C {ipin.sym} -300 -470 0 0 {name=p10 lab=R1C1QP}
C {ipin.sym} -300 -500 0 0 {name=p11 lab=R1C1QN}
C {ipin.sym} -300 -530 0 0 {name=p12 lab=R1C2IP}
C {ipin.sym} -300 -560 0 0 {name=p13 lab=R1C2IN}
C {ipin.sym} -300 -590 0 0 {name=p14 lab=R1C2QP}
C {ipin.sym} -300 -620 0 0 {name=p15 lab=R1C2QN}
C {ipin.sym} -300 -650 0 0 {name=p16 lab=R1C3IP}
C {ipin.sym} -300 -680 0 0 {name=p17 lab=R1C3IN}
C {ipin.sym} -300 -710 0 0 {name=p18 lab=R1C3QP}
C {ipin.sym} -300 -740 0 0 {name=p19 lab=R1C3QN}
C {ipin.sym} -300 -770 0 0 {name=p20 lab=R1C4IP}
C {ipin.sym} -300 -800 0 0 {name=p21 lab=R1C4IN}
C {ipin.sym} -300 -830 0 0 {name=p22 lab=R1C4QP}
C {ipin.sym} -300 -860 0 0 {name=p23 lab=R1C4QN}
C {ipin.sym} -300 -890 0 0 {name=p24 lab=R1C5IP}
C {ipin.sym} -300 -920 0 0 {name=p25 lab=R1C5IN}
C {ipin.sym} -300 -950 0 0 {name=p26 lab=R1C5QP}
C {ipin.sym} -300 -980 0 0 {name=p27 lab=R1C5QN}
C {ipin.sym} -300 -1010 0 0 {name=p28 lab=R1C6IP}
C {ipin.sym} -300 -1040 0 0 {name=p29 lab=R1C6IN}
C {ipin.sym} -300 -1070 0 0 {name=p30 lab=R1C6QP}
C {ipin.sym} -300 -1100 0 0 {name=p31 lab=R1C6QN}
C {ipin.sym} -300 -1130 0 0 {name=p32 lab=R1C7IP}
C {ipin.sym} -300 -1160 0 0 {name=p33 lab=R1C7IN}
C {ipin.sym} -300 -1190 0 0 {name=p34 lab=R1C7QP}
C {ipin.sym} -300 -1220 0 0 {name=p35 lab=R1C7QN}
C {ipin.sym} -300 -1250 0 0 {name=p36 lab=R2C0IP}
C {ipin.sym} -300 -1280 0 0 {name=p37 lab=R2C0IN}
C {ipin.sym} -300 -1310 0 0 {name=p38 lab=R2C0QP}
C {ipin.sym} -300 -1340 0 0 {name=p39 lab=R2C0QN}
C {ipin.sym} -300 -1370 0 0 {name=p40 lab=R2C1IP}
C {ipin.sym} -300 -1400 0 0 {name=p41 lab=R2C1IN}
C {ipin.sym} -300 -1430 0 0 {name=p42 lab=R2C1QP}
C {ipin.sym} -300 -1460 0 0 {name=p43 lab=R2C1QN}
C {ipin.sym} -300 -1490 0 0 {name=p44 lab=R2C2IP}
C {ipin.sym} -300 -1520 0 0 {name=p45 lab=R2C2IN}
C {ipin.sym} -300 -1550 0 0 {name=p46 lab=R2C2QP}
C {ipin.sym} -300 -1580 0 0 {name=p47 lab=R2C2QN}
C {ipin.sym} -300 -1610 0 0 {name=p48 lab=R2C3IP}
C {ipin.sym} -300 -1640 0 0 {name=p49 lab=R2C3IN}
C {ipin.sym} -300 -1670 0 0 {name=p50 lab=R2C3QP}
C {ipin.sym} -300 -1700 0 0 {name=p51 lab=R2C3QN}
C {ipin.sym} -300 -1730 0 0 {name=p52 lab=R2C4IP}
C {ipin.sym} -300 -1760 0 0 {name=p53 lab=R2C4IN}
C {ipin.sym} -300 -1790 0 0 {name=p54 lab=R2C4QP}
C {ipin.sym} -300 -1820 0 0 {name=p55 lab=R2C4QN}
C {ipin.sym} -300 -1850 0 0 {name=p56 lab=R2C5IP}
C {ipin.sym} -300 -1880 0 0 {name=p57 lab=R2C5IN}
C {ipin.sym} -300 -1910 0 0 {name=p58 lab=R2C5QP}
C {ipin.sym} -300 -1940 0 0 {name=p59 lab=R2C5QN}
C {ipin.sym} -300 -1970 0 0 {name=p60 lab=R2C6IP}
C {ipin.sym} -300 -2000 0 0 {name=p61 lab=R2C6IN}
C {ipin.sym} -300 -2030 0 0 {name=p62 lab=R2C6QP}
C {ipin.sym} -300 -2060 0 0 {name=p63 lab=R2C6QN}
C {ipin.sym} -300 -2090 0 0 {name=p64 lab=R2C7IP}
C {ipin.sym} -300 -2120 0 0 {name=p65 lab=R2C7IN}
C {ipin.sym} -300 -2150 0 0 {name=p66 lab=R2C7QP}
C {ipin.sym} -300 -2180 0 0 {name=p67 lab=R2C7QN}
C {iopin.sym} -150 -2210 0 0 {name=p68 lab=OUTIP}
C {iopin.sym} -150 -2240 0 0 {name=p69 lab=OUTIN}
C {iopin.sym} -150 -2270 0 0 {name=p70 lab=OUTQP}
C {iopin.sym} -150 -2300 0 0 {name=p71 lab=OUTQN}
C {iopin.sym} -150 -2360 0 0 {name=p73 lab=TREF}
C {ipin.sym} -300 -2390 0 0 {name=p74 lab=VDD}
C {iopin.sym} -150 -2330 0 0 {name=p72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MR1S w=20u l=2.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -230 220 -260 {lab=XR1}
C {lab_pin.sym} 220 -260 0 0 {name=l1 sig_type=std_logic lab=XR1}
N 180 -200 140 -200 {lab=VG1}
C {lab_pin.sym} 140 -200 0 0 {name=l2 sig_type=std_logic lab=VG1}
N 220 -170 220 -140 {lab=VSS}
C {lab_pin.sym} 220 -140 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 220 -200 260 -200 {lab=VSS}
C {lab_pin.sym} 260 -200 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {ring reference, same as unit source} 270 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -200 0 0 {name=MR1C w=40u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -230 580 -260 {lab=VG1}
C {lab_pin.sym} 580 -260 0 0 {name=l5 sig_type=std_logic lab=VG1}
N 540 -200 500 -200 {lab=VCAS}
C {lab_pin.sym} 500 -200 0 0 {name=l6 sig_type=std_logic lab=VCAS}
N 580 -170 580 -140 {lab=XR1}
C {lab_pin.sym} 580 -140 0 0 {name=l7 sig_type=std_logic lab=XR1}
N 580 -200 620 -200 {lab=VSS}
C {lab_pin.sym} 620 -200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {ring reference cascode, same as unit} 630 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -200 0 0 {name=MR2S w=20u l=2.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 940 -230 940 -260 {lab=XR2}
C {lab_pin.sym} 940 -260 0 0 {name=l9 sig_type=std_logic lab=XR2}
N 900 -200 860 -200 {lab=VG2}
C {lab_pin.sym} 860 -200 0 0 {name=l10 sig_type=std_logic lab=VG2}
N 940 -170 940 -140 {lab=VSS}
C {lab_pin.sym} 940 -140 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 940 -200 980 -200 {lab=VSS}
C {lab_pin.sym} 980 -200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {ring reference, same as unit source} 990 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -200 0 0 {name=MR2C w=40u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 -230 1300 -260 {lab=VG2}
C {lab_pin.sym} 1300 -260 0 0 {name=l13 sig_type=std_logic lab=VG2}
N 1260 -200 1220 -200 {lab=VCAS}
C {lab_pin.sym} 1220 -200 0 0 {name=l14 sig_type=std_logic lab=VCAS}
N 1300 -170 1300 -140 {lab=XR2}
C {lab_pin.sym} 1300 -140 0 0 {name=l15 sig_type=std_logic lab=XR2}
N 1300 -200 1340 -200 {lab=VSS}
C {lab_pin.sym} 1340 -200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {ring reference cascode, same as unit} 1350 -160 0 0 0.2 0.2 {layer=8}
C {wadq_unit.sym} 200 -1000 0 0 {name=xr1c0}
N 40 -1110 20 -1110 {lab=VG1}
C {lab_pin.sym} 20 -1110 0 0 {name=l17 sig_type=std_logic lab=VG1}
N 40 -1090 20 -1090 {lab=VCAS}
C {lab_pin.sym} 20 -1090 0 0 {name=l18 sig_type=std_logic lab=VCAS}
N 40 -1070 20 -1070 {lab=R1C0IP}
C {lab_pin.sym} 20 -1070 0 0 {name=l19 sig_type=std_logic lab=R1C0IP}
N 40 -1050 20 -1050 {lab=R1C0IN}
C {lab_pin.sym} 20 -1050 0 0 {name=l20 sig_type=std_logic lab=R1C0IN}
N 40 -1030 20 -1030 {lab=R1C0QP}
C {lab_pin.sym} 20 -1030 0 0 {name=l21 sig_type=std_logic lab=R1C0QP}
N 40 -1010 20 -1010 {lab=R1C0QN}
C {lab_pin.sym} 20 -1010 0 0 {name=l22 sig_type=std_logic lab=R1C0QN}
N 360 -1110 380 -1110 {lab=OUTIP}
C {lab_pin.sym} 380 -1110 0 1 {name=l23 sig_type=std_logic lab=OUTIP}
N 360 -1090 380 -1090 {lab=OUTIN}
C {lab_pin.sym} 380 -1090 0 1 {name=l24 sig_type=std_logic lab=OUTIN}
N 360 -1070 380 -1070 {lab=OUTQP}
C {lab_pin.sym} 380 -1070 0 1 {name=l25 sig_type=std_logic lab=OUTQP}
N 360 -1050 380 -1050 {lab=OUTQN}
C {lab_pin.sym} 380 -1050 0 1 {name=l26 sig_type=std_logic lab=OUTQN}
N 360 -1030 380 -1030 {lab=VSS}
C {lab_pin.sym} 380 -1030 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {ring 1 cell 0} 140 -970 0 0 0.2 0.2 {layer=8}
C {wadq_unit.sym} 800 -1000 0 0 {name=xr1c1}
N 640 -1110 620 -1110 {lab=VG1}
C {lab_pin.sym} 620 -1110 0 0 {name=l28 sig_type=std_logic lab=VG1}
N 640 -1090 620 -1090 {lab=VCAS}
C {lab_pin.sym} 620 -1090 0 0 {name=l29 sig_type=std_logic lab=VCAS}
N 640 -1070 620 -1070 {lab=R1C1IP}
C {lab_pin.sym} 620 -1070 0 0 {name=l30 sig_type=std_logic lab=R1C1IP}
N 640 -1050 620 -1050 {lab=R1C1IN}
C {lab_pin.sym} 620 -1050 0 0 {name=l31 sig_type=std_logic lab=R1C1IN}
N 640 -1030 620 -1030 {lab=R1C1QP}
C {lab_pin.sym} 620 -1030 0 0 {name=l32 sig_type=std_logic lab=R1C1QP}
N 640 -1010 620 -1010 {lab=R1C1QN}
C {lab_pin.sym} 620 -1010 0 0 {name=l33 sig_type=std_logic lab=R1C1QN}
N 960 -1110 980 -1110 {lab=OUTIP}
C {lab_pin.sym} 980 -1110 0 1 {name=l34 sig_type=std_logic lab=OUTIP}
N 960 -1090 980 -1090 {lab=OUTIN}
C {lab_pin.sym} 980 -1090 0 1 {name=l35 sig_type=std_logic lab=OUTIN}
N 960 -1070 980 -1070 {lab=OUTQP}
C {lab_pin.sym} 980 -1070 0 1 {name=l36 sig_type=std_logic lab=OUTQP}
N 960 -1050 980 -1050 {lab=OUTQN}
C {lab_pin.sym} 980 -1050 0 1 {name=l37 sig_type=std_logic lab=OUTQN}
N 960 -1030 980 -1030 {lab=VSS}
C {lab_pin.sym} 980 -1030 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {ring 1 cell 1} 740 -970 0 0 0.2 0.2 {layer=8}
C {wadq_unit.sym} 1400 -1000 0 0 {name=xr1c2}
N 1240 -1110 1220 -1110 {lab=VG1}
C {lab_pin.sym} 1220 -1110 0 0 {name=l39 sig_type=std_logic lab=VG1}
N 1240 -1090 1220 -1090 {lab=VCAS}
C {lab_pin.sym} 1220 -1090 0 0 {name=l40 sig_type=std_logic lab=VCAS}
N 1240 -1070 1220 -1070 {lab=R1C2IP}
C {lab_pin.sym} 1220 -1070 0 0 {name=l41 sig_type=std_logic lab=R1C2IP}
N 1240 -1050 1220 -1050 {lab=R1C2IN}
C {lab_pin.sym} 1220 -1050 0 0 {name=l42 sig_type=std_logic lab=R1C2IN}
N 1240 -1030 1220 -1030 {lab=R1C2QP}
C {lab_pin.sym} 1220 -1030 0 0 {name=l43 sig_type=std_logic lab=R1C2QP}
N 1240 -1010 1220 -1010 {lab=R1C2QN}
C {lab_pin.sym} 1220 -1010 0 0 {name=l44 sig_type=std_logic lab=R1C2QN}
N 1560 -1110 1580 -1110 {lab=OUTIP}
C {lab_pin.sym} 1580 -1110 0 1 {name=l45 sig_type=std_logic lab=OUTIP}
N 1560 -1090 1580 -1090 {lab=OUTIN}
C {lab_pin.sym} 1580 -1090 0 1 {name=l46 sig_type=std_logic lab=OUTIN}
N 1560 -1070 1580 -1070 {lab=OUTQP}
C {lab_pin.sym} 1580 -1070 0 1 {name=l47 sig_type=std_logic lab=OUTQP}
N 1560 -1050 1580 -1050 {lab=OUTQN}
C {lab_pin.sym} 1580 -1050 0 1 {name=l48 sig_type=std_logic lab=OUTQN}
N 1560 -1030 1580 -1030 {lab=VSS}
C {lab_pin.sym} 1580 -1030 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {ring 1 cell 2} 1340 -970 0 0 0.2 0.2 {layer=8}
C {wadq_unit.sym} 2000 -1000 0 0 {name=xr1c3}
N 1840 -1110 1820 -1110 {lab=VG1}
C {lab_pin.sym} 1820 -1110 0 0 {name=l50 sig_type=std_logic lab=VG1}
N 1840 -1090 1820 -1090 {lab=VCAS}
C {lab_pin.sym} 1820 -1090 0 0 {name=l51 sig_type=std_logic lab=VCAS}
N 1840 -1070 1820 -1070 {lab=R1C3IP}
C {lab_pin.sym} 1820 -1070 0 0 {name=l52 sig_type=std_logic lab=R1C3IP}
N 1840 -1050 1820 -1050 {lab=R1C3IN}
C {lab_pin.sym} 1820 -1050 0 0 {name=l53 sig_type=std_logic lab=R1C3IN}
N 1840 -1030 1820 -1030 {lab=R1C3QP}
C {lab_pin.sym} 1820 -1030 0 0 {name=l54 sig_type=std_logic lab=R1C3QP}
N 1840 -1010 1820 -1010 {lab=R1C3QN}
C {lab_pin.sym} 1820 -1010 0 0 {name=l55 sig_type=std_logic lab=R1C3QN}
N 2160 -1110 2180 -1110 {lab=OUTIP}
C {lab_pin.sym} 2180 -1110 0 1 {name=l56 sig_type=std_logic lab=OUTIP}
N 2160 -1090 2180 -1090 {lab=OUTIN}
C {lab_pin.sym} 2180 -1090 0 1 {name=l57 sig_type=std_logic lab=OUTIN}
N 2160 -1070 2180 -1070 {lab=OUTQP}
C {lab_pin.sym} 2180 -1070 0 1 {name=l58 sig_type=std_logic lab=OUTQP}
N 2160 -1050 2180 -1050 {lab=OUTQN}
C {lab_pin.sym} 2180 -1050 0 1 {name=l59 sig_type=std_logic lab=OUTQN}
N 2160 -1030 2180 -1030 {lab=VSS}
C {lab_pin.sym} 2180 -1030 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {ring 1 cell 3} 1940 -970 0 0 0.2 0.2 {layer=8}
C {wadq_unit.sym} 200 -1400 0 0 {name=xr1c4}
N 40 -1510 20 -1510 {lab=VG1}
C {lab_pin.sym} 20 -1510 0 0 {name=l61 sig_type=std_logic lab=VG1}
N 40 -1490 20 -1490 {lab=VCAS}
C {lab_pin.sym} 20 -1490 0 0 {name=l62 sig_type=std_logic lab=VCAS}
N 40 -1470 20 -1470 {lab=R1C4IP}
C {lab_pin.sym} 20 -1470 0 0 {name=l63 sig_type=std_logic lab=R1C4IP}
N 40 -1450 20 -1450 {lab=R1C4IN}
C {lab_pin.sym} 20 -1450 0 0 {name=l64 sig_type=std_logic lab=R1C4IN}
N 40 -1430 20 -1430 {lab=R1C4QP}
C {lab_pin.sym} 20 -1430 0 0 {name=l65 sig_type=std_logic lab=R1C4QP}
N 40 -1410 20 -1410 {lab=R1C4QN}
C {lab_pin.sym} 20 -1410 0 0 {name=l66 sig_type=std_logic lab=R1C4QN}
N 360 -1510 380 -1510 {lab=OUTIP}
C {lab_pin.sym} 380 -1510 0 1 {name=l67 sig_type=std_logic lab=OUTIP}
N 360 -1490 380 -1490 {lab=OUTIN}
C {lab_pin.sym} 380 -1490 0 1 {name=l68 sig_type=std_logic lab=OUTIN}
N 360 -1470 380 -1470 {lab=OUTQP}
C {lab_pin.sym} 380 -1470 0 1 {name=l69 sig_type=std_logic lab=OUTQP}
N 360 -1450 380 -1450 {lab=OUTQN}
C {lab_pin.sym} 380 -1450 0 1 {name=l70 sig_type=std_logic lab=OUTQN}
N 360 -1430 380 -1430 {lab=VSS}
C {lab_pin.sym} 380 -1430 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {ring 1 cell 4} 140 -1370 0 0 0.2 0.2 {layer=8}
C {wadq_unit.sym} 800 -1400 0 0 {name=xr1c5}
N 640 -1510 620 -1510 {lab=VG1}
C {lab_pin.sym} 620 -1510 0 0 {name=l72 sig_type=std_logic lab=VG1}
N 640 -1490 620 -1490 {lab=VCAS}
C {lab_pin.sym} 620 -1490 0 0 {name=l73 sig_type=std_logic lab=VCAS}
N 640 -1470 620 -1470 {lab=R1C5IP}
C {lab_pin.sym} 620 -1470 0 0 {name=l74 sig_type=std_logic lab=R1C5IP}
N 640 -1450 620 -1450 {lab=R1C5IN}
C {lab_pin.sym} 620 -1450 0 0 {name=l75 sig_type=std_logic lab=R1C5IN}
N 640 -1430 620 -1430 {lab=R1C5QP}
C {lab_pin.sym} 620 -1430 0 0 {name=l76 sig_type=std_logic lab=R1C5QP}
N 640 -1410 620 -1410 {lab=R1C5QN}
C {lab_pin.sym} 620 -1410 0 0 {name=l77 sig_type=std_logic lab=R1C5QN}
N 960 -1510 980 -1510 {lab=OUTIP}
C {lab_pin.sym} 980 -1510 0 1 {name=l78 sig_type=std_logic lab=OUTIP}
N 960 -1490 980 -1490 {lab=OUTIN}
C {lab_pin.sym} 980 -1490 0 1 {name=l79 sig_type=std_logic lab=OUTIN}
N 960 -1470 980 -1470 {lab=OUTQP}
C {lab_pin.sym} 980 -1470 0 1 {name=l80 sig_type=std_logic lab=OUTQP}
N 960 -1450 980 -1450 {lab=OUTQN}
C {lab_pin.sym} 980 -1450 0 1 {name=l81 sig_type=std_logic lab=OUTQN}
N 960 -1430 980 -1430 {lab=VSS}
C {lab_pin.sym} 980 -1430 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {ring 1 cell 5} 740 -1370 0 0 0.2 0.2 {layer=8}
C {wadq_unit.sym} 1400 -1400 0 0 {name=xr1c6}
N 1240 -1510 1220 -1510 {lab=VG1}
C {lab_pin.sym} 1220 -1510 0 0 {name=l83 sig_type=std_logic lab=VG1}
N 1240 -1490 1220 -1490 {lab=VCAS}
C {lab_pin.sym} 1220 -1490 0 0 {name=l84 sig_type=std_logic lab=VCAS}
N 1240 -1470 1220 -1470 {lab=R1C6IP}
C {lab_pin.sym} 1220 -1470 0 0 {name=l85 sig_type=std_logic lab=R1C6IP}
N 1240 -1450 1220 -1450 {lab=R1C6IN}
C {lab_pin.sym} 1220 -1450 0 0 {name=l86 sig_type=std_logic lab=R1C6IN}
N 1240 -1430 1220 -1430 {lab=R1C6QP}
C {lab_pin.sym} 1220 -1430 0 0 {name=l87 sig_type=std_logic lab=R1C6QP}
N 1240 -1410 1220 -1410 {lab=R1C6QN}
C {lab_pin.sym} 1220 -1410 0 0 {name=l88 sig_type=std_logic lab=R1C6QN}
N 1560 -1510 1580 -1510 {lab=OUTIP}
C {lab_pin.sym} 1580 -1510 0 1 {name=l89 sig_type=std_logic lab=OUTIP}
N 1560 -1490 1580 -1490 {lab=OUTIN}
C {lab_pin.sym} 1580 -1490 0 1 {name=l90 sig_type=std_logic lab=OUTIN}
N 1560 -1470 1580 -1470 {lab=OUTQP}
C {lab_pin.sym} 1580 -1470 0 1 {name=l91 sig_type=std_logic lab=OUTQP}
N 1560 -1450 1580 -1450 {lab=OUTQN}
C {lab_pin.sym} 1580 -1450 0 1 {name=l92 sig_type=std_logic lab=OUTQN}
N 1560 -1430 1580 -1430 {lab=VSS}
C {lab_pin.sym} 1580 -1430 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {ring 1 cell 6} 1340 -1370 0 0 0.2 0.2 {layer=8}
C {wadq_unit.sym} 2000 -1400 0 0 {name=xr1c7}
N 1840 -1510 1820 -1510 {lab=VG1}
C {lab_pin.sym} 1820 -1510 0 0 {name=l94 sig_type=std_logic lab=VG1}
N 1840 -1490 1820 -1490 {lab=VCAS}
C {lab_pin.sym} 1820 -1490 0 0 {name=l95 sig_type=std_logic lab=VCAS}
N 1840 -1470 1820 -1470 {lab=R1C7IP}
C {lab_pin.sym} 1820 -1470 0 0 {name=l96 sig_type=std_logic lab=R1C7IP}
N 1840 -1450 1820 -1450 {lab=R1C7IN}
C {lab_pin.sym} 1820 -1450 0 0 {name=l97 sig_type=std_logic lab=R1C7IN}
N 1840 -1430 1820 -1430 {lab=R1C7QP}
C {lab_pin.sym} 1820 -1430 0 0 {name=l98 sig_type=std_logic lab=R1C7QP}
N 1840 -1410 1820 -1410 {lab=R1C7QN}
C {lab_pin.sym} 1820 -1410 0 0 {name=l99 sig_type=std_logic lab=R1C7QN}
N 2160 -1510 2180 -1510 {lab=OUTIP}
C {lab_pin.sym} 2180 -1510 0 1 {name=l100 sig_type=std_logic lab=OUTIP}
N 2160 -1490 2180 -1490 {lab=OUTIN}
C {lab_pin.sym} 2180 -1490 0 1 {name=l101 sig_type=std_logic lab=OUTIN}
N 2160 -1470 2180 -1470 {lab=OUTQP}
C {lab_pin.sym} 2180 -1470 0 1 {name=l102 sig_type=std_logic lab=OUTQP}
N 2160 -1450 2180 -1450 {lab=OUTQN}
C {lab_pin.sym} 2180 -1450 0 1 {name=l103 sig_type=std_logic lab=OUTQN}
N 2160 -1430 2180 -1430 {lab=VSS}
C {lab_pin.sym} 2180 -1430 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {ring 1 cell 7} 1940 -1370 0 0 0.2 0.2 {layer=8}
C {wadq_unit.sym} 200 -1800 0 0 {name=xr2c0}
N 40 -1910 20 -1910 {lab=VG2}
C {lab_pin.sym} 20 -1910 0 0 {name=l105 sig_type=std_logic lab=VG2}
N 40 -1890 20 -1890 {lab=VCAS}
C {lab_pin.sym} 20 -1890 0 0 {name=l106 sig_type=std_logic lab=VCAS}
N 40 -1870 20 -1870 {lab=R2C0IP}
C {lab_pin.sym} 20 -1870 0 0 {name=l107 sig_type=std_logic lab=R2C0IP}
N 40 -1850 20 -1850 {lab=R2C0IN}
C {lab_pin.sym} 20 -1850 0 0 {name=l108 sig_type=std_logic lab=R2C0IN}
N 40 -1830 20 -1830 {lab=R2C0QP}
C {lab_pin.sym} 20 -1830 0 0 {name=l109 sig_type=std_logic lab=R2C0QP}
N 40 -1810 20 -1810 {lab=R2C0QN}
C {lab_pin.sym} 20 -1810 0 0 {name=l110 sig_type=std_logic lab=R2C0QN}
N 360 -1910 380 -1910 {lab=OUTIP}
C {lab_pin.sym} 380 -1910 0 1 {name=l111 sig_type=std_logic lab=OUTIP}
N 360 -1890 380 -1890 {lab=OUTIN}
C {lab_pin.sym} 380 -1890 0 1 {name=l112 sig_type=std_logic lab=OUTIN}
N 360 -1870 380 -1870 {lab=OUTQP}
C {lab_pin.sym} 380 -1870 0 1 {name=l113 sig_type=std_logic lab=OUTQP}
N 360 -1850 380 -1850 {lab=OUTQN}
C {lab_pin.sym} 380 -1850 0 1 {name=l114 sig_type=std_logic lab=OUTQN}
N 360 -1830 380 -1830 {lab=VSS}
C {lab_pin.sym} 380 -1830 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {ring 2 cell 0} 140 -1770 0 0 0.2 0.2 {layer=8}
C {wadq_unit.sym} 800 -1800 0 0 {name=xr2c1}
N 640 -1910 620 -1910 {lab=VG2}
C {lab_pin.sym} 620 -1910 0 0 {name=l116 sig_type=std_logic lab=VG2}
N 640 -1890 620 -1890 {lab=VCAS}
C {lab_pin.sym} 620 -1890 0 0 {name=l117 sig_type=std_logic lab=VCAS}
N 640 -1870 620 -1870 {lab=R2C1IP}
C {lab_pin.sym} 620 -1870 0 0 {name=l118 sig_type=std_logic lab=R2C1IP}
N 640 -1850 620 -1850 {lab=R2C1IN}
C {lab_pin.sym} 620 -1850 0 0 {name=l119 sig_type=std_logic lab=R2C1IN}
N 640 -1830 620 -1830 {lab=R2C1QP}
C {lab_pin.sym} 620 -1830 0 0 {name=l120 sig_type=std_logic lab=R2C1QP}
N 640 -1810 620 -1810 {lab=R2C1QN}
C {lab_pin.sym} 620 -1810 0 0 {name=l121 sig_type=std_logic lab=R2C1QN}
N 960 -1910 980 -1910 {lab=OUTIP}
C {lab_pin.sym} 980 -1910 0 1 {name=l122 sig_type=std_logic lab=OUTIP}
N 960 -1890 980 -1890 {lab=OUTIN}
C {lab_pin.sym} 980 -1890 0 1 {name=l123 sig_type=std_logic lab=OUTIN}
N 960 -1870 980 -1870 {lab=OUTQP}
C {lab_pin.sym} 980 -1870 0 1 {name=l124 sig_type=std_logic lab=OUTQP}
N 960 -1850 980 -1850 {lab=OUTQN}
C {lab_pin.sym} 980 -1850 0 1 {name=l125 sig_type=std_logic lab=OUTQN}
N 960 -1830 980 -1830 {lab=VSS}
C {lab_pin.sym} 980 -1830 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {ring 2 cell 1} 740 -1770 0 0 0.2 0.2 {layer=8}
C {wadq_unit.sym} 1400 -1800 0 0 {name=xr2c2}
N 1240 -1910 1220 -1910 {lab=VG2}
C {lab_pin.sym} 1220 -1910 0 0 {name=l127 sig_type=std_logic lab=VG2}
N 1240 -1890 1220 -1890 {lab=VCAS}
C {lab_pin.sym} 1220 -1890 0 0 {name=l128 sig_type=std_logic lab=VCAS}
N 1240 -1870 1220 -1870 {lab=R2C2IP}
C {lab_pin.sym} 1220 -1870 0 0 {name=l129 sig_type=std_logic lab=R2C2IP}
N 1240 -1850 1220 -1850 {lab=R2C2IN}
C {lab_pin.sym} 1220 -1850 0 0 {name=l130 sig_type=std_logic lab=R2C2IN}
N 1240 -1830 1220 -1830 {lab=R2C2QP}
C {lab_pin.sym} 1220 -1830 0 0 {name=l131 sig_type=std_logic lab=R2C2QP}
N 1240 -1810 1220 -1810 {lab=R2C2QN}
C {lab_pin.sym} 1220 -1810 0 0 {name=l132 sig_type=std_logic lab=R2C2QN}
N 1560 -1910 1580 -1910 {lab=OUTIP}
C {lab_pin.sym} 1580 -1910 0 1 {name=l133 sig_type=std_logic lab=OUTIP}
N 1560 -1890 1580 -1890 {lab=OUTIN}
C {lab_pin.sym} 1580 -1890 0 1 {name=l134 sig_type=std_logic lab=OUTIN}
N 1560 -1870 1580 -1870 {lab=OUTQP}
C {lab_pin.sym} 1580 -1870 0 1 {name=l135 sig_type=std_logic lab=OUTQP}
N 1560 -1850 1580 -1850 {lab=OUTQN}
C {lab_pin.sym} 1580 -1850 0 1 {name=l136 sig_type=std_logic lab=OUTQN}
N 1560 -1830 1580 -1830 {lab=VSS}
C {lab_pin.sym} 1580 -1830 0 1 {name=l137 sig_type=std_logic lab=VSS}
T {ring 2 cell 2} 1340 -1770 0 0 0.2 0.2 {layer=8}
C {wadq_unit.sym} 2000 -1800 0 0 {name=xr2c3}
N 1840 -1910 1820 -1910 {lab=VG2}
C {lab_pin.sym} 1820 -1910 0 0 {name=l138 sig_type=std_logic lab=VG2}
N 1840 -1890 1820 -1890 {lab=VCAS}
C {lab_pin.sym} 1820 -1890 0 0 {name=l139 sig_type=std_logic lab=VCAS}
N 1840 -1870 1820 -1870 {lab=R2C3IP}
C {lab_pin.sym} 1820 -1870 0 0 {name=l140 sig_type=std_logic lab=R2C3IP}
N 1840 -1850 1820 -1850 {lab=R2C3IN}
C {lab_pin.sym} 1820 -1850 0 0 {name=l141 sig_type=std_logic lab=R2C3IN}
N 1840 -1830 1820 -1830 {lab=R2C3QP}
C {lab_pin.sym} 1820 -1830 0 0 {name=l142 sig_type=std_logic lab=R2C3QP}
N 1840 -1810 1820 -1810 {lab=R2C3QN}
C {lab_pin.sym} 1820 -1810 0 0 {name=l143 sig_type=std_logic lab=R2C3QN}
N 2160 -1910 2180 -1910 {lab=OUTIP}
C {lab_pin.sym} 2180 -1910 0 1 {name=l144 sig_type=std_logic lab=OUTIP}
N 2160 -1890 2180 -1890 {lab=OUTIN}
C {lab_pin.sym} 2180 -1890 0 1 {name=l145 sig_type=std_logic lab=OUTIN}
N 2160 -1870 2180 -1870 {lab=OUTQP}
C {lab_pin.sym} 2180 -1870 0 1 {name=l146 sig_type=std_logic lab=OUTQP}
N 2160 -1850 2180 -1850 {lab=OUTQN}
C {lab_pin.sym} 2180 -1850 0 1 {name=l147 sig_type=std_logic lab=OUTQN}
N 2160 -1830 2180 -1830 {lab=VSS}
C {lab_pin.sym} 2180 -1830 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {ring 2 cell 3} 1940 -1770 0 0 0.2 0.2 {layer=8}
C {wadq_unit.sym} 200 -2200 0 0 {name=xr2c4}
N 40 -2310 20 -2310 {lab=VG2}
C {lab_pin.sym} 20 -2310 0 0 {name=l149 sig_type=std_logic lab=VG2}
N 40 -2290 20 -2290 {lab=VCAS}
C {lab_pin.sym} 20 -2290 0 0 {name=l150 sig_type=std_logic lab=VCAS}
N 40 -2270 20 -2270 {lab=R2C4IP}
C {lab_pin.sym} 20 -2270 0 0 {name=l151 sig_type=std_logic lab=R2C4IP}
N 40 -2250 20 -2250 {lab=R2C4IN}
C {lab_pin.sym} 20 -2250 0 0 {name=l152 sig_type=std_logic lab=R2C4IN}
N 40 -2230 20 -2230 {lab=R2C4QP}
C {lab_pin.sym} 20 -2230 0 0 {name=l153 sig_type=std_logic lab=R2C4QP}
N 40 -2210 20 -2210 {lab=R2C4QN}
C {lab_pin.sym} 20 -2210 0 0 {name=l154 sig_type=std_logic lab=R2C4QN}
N 360 -2310 380 -2310 {lab=OUTIP}
C {lab_pin.sym} 380 -2310 0 1 {name=l155 sig_type=std_logic lab=OUTIP}
N 360 -2290 380 -2290 {lab=OUTIN}
C {lab_pin.sym} 380 -2290 0 1 {name=l156 sig_type=std_logic lab=OUTIN}
N 360 -2270 380 -2270 {lab=OUTQP}
C {lab_pin.sym} 380 -2270 0 1 {name=l157 sig_type=std_logic lab=OUTQP}
N 360 -2250 380 -2250 {lab=OUTQN}
C {lab_pin.sym} 380 -2250 0 1 {name=l158 sig_type=std_logic lab=OUTQN}
N 360 -2230 380 -2230 {lab=VSS}
C {lab_pin.sym} 380 -2230 0 1 {name=l159 sig_type=std_logic lab=VSS}
T {ring 2 cell 4} 140 -2170 0 0 0.2 0.2 {layer=8}
C {wadq_unit.sym} 800 -2200 0 0 {name=xr2c5}
N 640 -2310 620 -2310 {lab=VG2}
C {lab_pin.sym} 620 -2310 0 0 {name=l160 sig_type=std_logic lab=VG2}
N 640 -2290 620 -2290 {lab=VCAS}
C {lab_pin.sym} 620 -2290 0 0 {name=l161 sig_type=std_logic lab=VCAS}
N 640 -2270 620 -2270 {lab=R2C5IP}
C {lab_pin.sym} 620 -2270 0 0 {name=l162 sig_type=std_logic lab=R2C5IP}
N 640 -2250 620 -2250 {lab=R2C5IN}
C {lab_pin.sym} 620 -2250 0 0 {name=l163 sig_type=std_logic lab=R2C5IN}
N 640 -2230 620 -2230 {lab=R2C5QP}
C {lab_pin.sym} 620 -2230 0 0 {name=l164 sig_type=std_logic lab=R2C5QP}
N 640 -2210 620 -2210 {lab=R2C5QN}
C {lab_pin.sym} 620 -2210 0 0 {name=l165 sig_type=std_logic lab=R2C5QN}
N 960 -2310 980 -2310 {lab=OUTIP}
C {lab_pin.sym} 980 -2310 0 1 {name=l166 sig_type=std_logic lab=OUTIP}
N 960 -2290 980 -2290 {lab=OUTIN}
C {lab_pin.sym} 980 -2290 0 1 {name=l167 sig_type=std_logic lab=OUTIN}
N 960 -2270 980 -2270 {lab=OUTQP}
C {lab_pin.sym} 980 -2270 0 1 {name=l168 sig_type=std_logic lab=OUTQP}
N 960 -2250 980 -2250 {lab=OUTQN}
C {lab_pin.sym} 980 -2250 0 1 {name=l169 sig_type=std_logic lab=OUTQN}
N 960 -2230 980 -2230 {lab=VSS}
C {lab_pin.sym} 980 -2230 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {ring 2 cell 5} 740 -2170 0 0 0.2 0.2 {layer=8}
C {wadq_unit.sym} 1400 -2200 0 0 {name=xr2c6}
N 1240 -2310 1220 -2310 {lab=VG2}
C {lab_pin.sym} 1220 -2310 0 0 {name=l171 sig_type=std_logic lab=VG2}
N 1240 -2290 1220 -2290 {lab=VCAS}
C {lab_pin.sym} 1220 -2290 0 0 {name=l172 sig_type=std_logic lab=VCAS}
N 1240 -2270 1220 -2270 {lab=R2C6IP}
C {lab_pin.sym} 1220 -2270 0 0 {name=l173 sig_type=std_logic lab=R2C6IP}
N 1240 -2250 1220 -2250 {lab=R2C6IN}
C {lab_pin.sym} 1220 -2250 0 0 {name=l174 sig_type=std_logic lab=R2C6IN}
N 1240 -2230 1220 -2230 {lab=R2C6QP}
C {lab_pin.sym} 1220 -2230 0 0 {name=l175 sig_type=std_logic lab=R2C6QP}
N 1240 -2210 1220 -2210 {lab=R2C6QN}
C {lab_pin.sym} 1220 -2210 0 0 {name=l176 sig_type=std_logic lab=R2C6QN}
N 1560 -2310 1580 -2310 {lab=OUTIP}
C {lab_pin.sym} 1580 -2310 0 1 {name=l177 sig_type=std_logic lab=OUTIP}
N 1560 -2290 1580 -2290 {lab=OUTIN}
C {lab_pin.sym} 1580 -2290 0 1 {name=l178 sig_type=std_logic lab=OUTIN}
N 1560 -2270 1580 -2270 {lab=OUTQP}
C {lab_pin.sym} 1580 -2270 0 1 {name=l179 sig_type=std_logic lab=OUTQP}
N 1560 -2250 1580 -2250 {lab=OUTQN}
C {lab_pin.sym} 1580 -2250 0 1 {name=l180 sig_type=std_logic lab=OUTQN}
N 1560 -2230 1580 -2230 {lab=VSS}
C {lab_pin.sym} 1580 -2230 0 1 {name=l181 sig_type=std_logic lab=VSS}
T {ring 2 cell 6} 1340 -2170 0 0 0.2 0.2 {layer=8}
C {wadq_unit.sym} 2000 -2200 0 0 {name=xr2c7}
N 1840 -2310 1820 -2310 {lab=VG2}
C {lab_pin.sym} 1820 -2310 0 0 {name=l182 sig_type=std_logic lab=VG2}
N 1840 -2290 1820 -2290 {lab=VCAS}
C {lab_pin.sym} 1820 -2290 0 0 {name=l183 sig_type=std_logic lab=VCAS}
N 1840 -2270 1820 -2270 {lab=R2C7IP}
C {lab_pin.sym} 1820 -2270 0 0 {name=l184 sig_type=std_logic lab=R2C7IP}
N 1840 -2250 1820 -2250 {lab=R2C7IN}
C {lab_pin.sym} 1820 -2250 0 0 {name=l185 sig_type=std_logic lab=R2C7IN}
N 1840 -2230 1820 -2230 {lab=R2C7QP}
C {lab_pin.sym} 1820 -2230 0 0 {name=l186 sig_type=std_logic lab=R2C7QP}
N 1840 -2210 1820 -2210 {lab=R2C7QN}
C {lab_pin.sym} 1820 -2210 0 0 {name=l187 sig_type=std_logic lab=R2C7QN}
N 2160 -2310 2180 -2310 {lab=OUTIP}
C {lab_pin.sym} 2180 -2310 0 1 {name=l188 sig_type=std_logic lab=OUTIP}
N 2160 -2290 2180 -2290 {lab=OUTIN}
C {lab_pin.sym} 2180 -2290 0 1 {name=l189 sig_type=std_logic lab=OUTIN}
N 2160 -2270 2180 -2270 {lab=OUTQP}
C {lab_pin.sym} 2180 -2270 0 1 {name=l190 sig_type=std_logic lab=OUTQP}
N 2160 -2250 2180 -2250 {lab=OUTQN}
C {lab_pin.sym} 2180 -2250 0 1 {name=l191 sig_type=std_logic lab=OUTQN}
N 2160 -2230 2180 -2230 {lab=VSS}
C {lab_pin.sym} 2180 -2230 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {ring 2 cell 7} 1940 -2170 0 0 0.2 0.2 {layer=8}
T {Dummy units: drawn in the layout with every terminal on VSS, so LVS drops them} 40 -2650 0 0 0.3 0.3 {layer=8}
C {wadq_unit.sym} 200 -3000 0 0 {name=xidle0}
N 40 -3110 20 -3110 {lab=VSS}
C {lab_pin.sym} 20 -3110 0 0 {name=l300 sig_type=std_logic lab=VSS}
N 40 -3090 20 -3090 {lab=VCAS}
C {lab_pin.sym} 20 -3090 0 0 {name=l301 sig_type=std_logic lab=VCAS}
N 40 -3070 20 -3070 {lab=VDD}
C {lab_pin.sym} 20 -3070 0 0 {name=l302 sig_type=std_logic lab=VDD}
N 40 -3050 20 -3050 {lab=VSS}
C {lab_pin.sym} 20 -3050 0 0 {name=l303 sig_type=std_logic lab=VSS}
N 40 -3030 20 -3030 {lab=VSS}
C {lab_pin.sym} 20 -3030 0 0 {name=l304 sig_type=std_logic lab=VSS}
N 40 -3010 20 -3010 {lab=VSS}
C {lab_pin.sym} 20 -3010 0 0 {name=l305 sig_type=std_logic lab=VSS}
N 360 -3110 380 -3110 {lab=TREF}
C {lab_pin.sym} 380 -3110 0 1 {name=l306 sig_type=std_logic lab=TREF}
N 360 -3090 380 -3090 {lab=TREF}
C {lab_pin.sym} 380 -3090 0 1 {name=l307 sig_type=std_logic lab=TREF}
N 360 -3070 380 -3070 {lab=TREF}
C {lab_pin.sym} 380 -3070 0 1 {name=l308 sig_type=std_logic lab=TREF}
N 360 -3050 380 -3050 {lab=VSS}
C {lab_pin.sym} 380 -3050 0 1 {name=l309 sig_type=std_logic lab=VSS}
N 360 -3030 380 -3030 {lab=VSS}
C {lab_pin.sym} 380 -3030 0 1 {name=l310 sig_type=std_logic lab=VSS}
T {TREF idle unit: source off, IP switch on, QN drain on VSS so that TREF carries OUTIP's capacitance} 140 -2970 0 0 0.2 0.2 {layer=8}
C {wadq_unit.sym} 800 -3000 0 0 {name=xidle1}
N 640 -3110 620 -3110 {lab=VSS}
C {lab_pin.sym} 620 -3110 0 0 {name=l311 sig_type=std_logic lab=VSS}
N 640 -3090 620 -3090 {lab=VCAS}
C {lab_pin.sym} 620 -3090 0 0 {name=l312 sig_type=std_logic lab=VCAS}
N 640 -3070 620 -3070 {lab=VDD}
C {lab_pin.sym} 620 -3070 0 0 {name=l313 sig_type=std_logic lab=VDD}
N 640 -3050 620 -3050 {lab=VSS}
C {lab_pin.sym} 620 -3050 0 0 {name=l314 sig_type=std_logic lab=VSS}
N 640 -3030 620 -3030 {lab=VSS}
C {lab_pin.sym} 620 -3030 0 0 {name=l315 sig_type=std_logic lab=VSS}
N 640 -3010 620 -3010 {lab=VSS}
C {lab_pin.sym} 620 -3010 0 0 {name=l316 sig_type=std_logic lab=VSS}
N 960 -3110 980 -3110 {lab=TREF}
C {lab_pin.sym} 980 -3110 0 1 {name=l317 sig_type=std_logic lab=TREF}
N 960 -3090 980 -3090 {lab=TREF}
C {lab_pin.sym} 980 -3090 0 1 {name=l318 sig_type=std_logic lab=TREF}
N 960 -3070 980 -3070 {lab=TREF}
C {lab_pin.sym} 980 -3070 0 1 {name=l319 sig_type=std_logic lab=TREF}
N 960 -3050 980 -3050 {lab=VSS}
C {lab_pin.sym} 980 -3050 0 1 {name=l320 sig_type=std_logic lab=VSS}
N 960 -3030 980 -3030 {lab=VSS}
C {lab_pin.sym} 980 -3030 0 1 {name=l321 sig_type=std_logic lab=VSS}
T {TREF idle unit: source off, IP switch on, QN drain on VSS so that TREF carries OUTIP's capacitance} 740 -2970 0 0 0.2 0.2 {layer=8}
C {wadq_unit.sym} 1400 -3000 0 0 {name=xidle2}
N 1240 -3110 1220 -3110 {lab=VSS}
C {lab_pin.sym} 1220 -3110 0 0 {name=l322 sig_type=std_logic lab=VSS}
N 1240 -3090 1220 -3090 {lab=VCAS}
C {lab_pin.sym} 1220 -3090 0 0 {name=l323 sig_type=std_logic lab=VCAS}
N 1240 -3070 1220 -3070 {lab=VDD}
C {lab_pin.sym} 1220 -3070 0 0 {name=l324 sig_type=std_logic lab=VDD}
N 1240 -3050 1220 -3050 {lab=VSS}
C {lab_pin.sym} 1220 -3050 0 0 {name=l325 sig_type=std_logic lab=VSS}
N 1240 -3030 1220 -3030 {lab=VSS}
C {lab_pin.sym} 1220 -3030 0 0 {name=l326 sig_type=std_logic lab=VSS}
N 1240 -3010 1220 -3010 {lab=VSS}
C {lab_pin.sym} 1220 -3010 0 0 {name=l327 sig_type=std_logic lab=VSS}
N 1560 -3110 1580 -3110 {lab=TREF}
C {lab_pin.sym} 1580 -3110 0 1 {name=l328 sig_type=std_logic lab=TREF}
N 1560 -3090 1580 -3090 {lab=TREF}
C {lab_pin.sym} 1580 -3090 0 1 {name=l329 sig_type=std_logic lab=TREF}
N 1560 -3070 1580 -3070 {lab=TREF}
C {lab_pin.sym} 1580 -3070 0 1 {name=l330 sig_type=std_logic lab=TREF}
N 1560 -3050 1580 -3050 {lab=VSS}
C {lab_pin.sym} 1580 -3050 0 1 {name=l331 sig_type=std_logic lab=VSS}
N 1560 -3030 1580 -3030 {lab=VSS}
C {lab_pin.sym} 1580 -3030 0 1 {name=l332 sig_type=std_logic lab=VSS}
T {TREF idle unit: source off, IP switch on, QN drain on VSS so that TREF carries OUTIP's capacitance} 1340 -2970 0 0 0.2 0.2 {layer=8}
C {wadq_unit.sym} 2000 -3000 0 0 {name=xidle3}
N 1840 -3110 1820 -3110 {lab=VSS}
C {lab_pin.sym} 1820 -3110 0 0 {name=l333 sig_type=std_logic lab=VSS}
N 1840 -3090 1820 -3090 {lab=VCAS}
C {lab_pin.sym} 1820 -3090 0 0 {name=l334 sig_type=std_logic lab=VCAS}
N 1840 -3070 1820 -3070 {lab=VDD}
C {lab_pin.sym} 1820 -3070 0 0 {name=l335 sig_type=std_logic lab=VDD}
N 1840 -3050 1820 -3050 {lab=VSS}
C {lab_pin.sym} 1820 -3050 0 0 {name=l336 sig_type=std_logic lab=VSS}
N 1840 -3030 1820 -3030 {lab=VSS}
C {lab_pin.sym} 1820 -3030 0 0 {name=l337 sig_type=std_logic lab=VSS}
N 1840 -3010 1820 -3010 {lab=VSS}
C {lab_pin.sym} 1820 -3010 0 0 {name=l338 sig_type=std_logic lab=VSS}
N 2160 -3110 2180 -3110 {lab=TREF}
C {lab_pin.sym} 2180 -3110 0 1 {name=l339 sig_type=std_logic lab=TREF}
N 2160 -3090 2180 -3090 {lab=TREF}
C {lab_pin.sym} 2180 -3090 0 1 {name=l340 sig_type=std_logic lab=TREF}
N 2160 -3070 2180 -3070 {lab=TREF}
C {lab_pin.sym} 2180 -3070 0 1 {name=l341 sig_type=std_logic lab=TREF}
N 2160 -3050 2180 -3050 {lab=VSS}
C {lab_pin.sym} 2180 -3050 0 1 {name=l342 sig_type=std_logic lab=VSS}
N 2160 -3030 2180 -3030 {lab=VSS}
C {lab_pin.sym} 2180 -3030 0 1 {name=l343 sig_type=std_logic lab=VSS}
T {TREF idle unit: source off, IP switch on, QN drain on VSS so that TREF carries OUTIP's capacitance} 1940 -2970 0 0 0.2 0.2 {layer=8}
C {wadq_unit.sym} 200 -3400 0 0 {name=xidle4}
N 40 -3510 20 -3510 {lab=VSS}
C {lab_pin.sym} 20 -3510 0 0 {name=l344 sig_type=std_logic lab=VSS}
N 40 -3490 20 -3490 {lab=VCAS}
C {lab_pin.sym} 20 -3490 0 0 {name=l345 sig_type=std_logic lab=VCAS}
N 40 -3470 20 -3470 {lab=VDD}
C {lab_pin.sym} 20 -3470 0 0 {name=l346 sig_type=std_logic lab=VDD}
N 40 -3450 20 -3450 {lab=VSS}
C {lab_pin.sym} 20 -3450 0 0 {name=l347 sig_type=std_logic lab=VSS}
N 40 -3430 20 -3430 {lab=VSS}
C {lab_pin.sym} 20 -3430 0 0 {name=l348 sig_type=std_logic lab=VSS}
N 40 -3410 20 -3410 {lab=VSS}
C {lab_pin.sym} 20 -3410 0 0 {name=l349 sig_type=std_logic lab=VSS}
N 360 -3510 380 -3510 {lab=TREF}
C {lab_pin.sym} 380 -3510 0 1 {name=l350 sig_type=std_logic lab=TREF}
N 360 -3490 380 -3490 {lab=TREF}
C {lab_pin.sym} 380 -3490 0 1 {name=l351 sig_type=std_logic lab=TREF}
N 360 -3470 380 -3470 {lab=TREF}
C {lab_pin.sym} 380 -3470 0 1 {name=l352 sig_type=std_logic lab=TREF}
N 360 -3450 380 -3450 {lab=VSS}
C {lab_pin.sym} 380 -3450 0 1 {name=l353 sig_type=std_logic lab=VSS}
N 360 -3430 380 -3430 {lab=VSS}
C {lab_pin.sym} 380 -3430 0 1 {name=l354 sig_type=std_logic lab=VSS}
T {TREF idle unit: source off, IP switch on, QN drain on VSS so that TREF carries OUTIP's capacitance} 140 -3370 0 0 0.2 0.2 {layer=8}
C {wadq_unit.sym} 800 -3400 0 0 {name=xidle5}
N 640 -3510 620 -3510 {lab=VSS}
C {lab_pin.sym} 620 -3510 0 0 {name=l355 sig_type=std_logic lab=VSS}
N 640 -3490 620 -3490 {lab=VCAS}
C {lab_pin.sym} 620 -3490 0 0 {name=l356 sig_type=std_logic lab=VCAS}
N 640 -3470 620 -3470 {lab=VDD}
C {lab_pin.sym} 620 -3470 0 0 {name=l357 sig_type=std_logic lab=VDD}
N 640 -3450 620 -3450 {lab=VSS}
C {lab_pin.sym} 620 -3450 0 0 {name=l358 sig_type=std_logic lab=VSS}
N 640 -3430 620 -3430 {lab=VSS}
C {lab_pin.sym} 620 -3430 0 0 {name=l359 sig_type=std_logic lab=VSS}
N 640 -3410 620 -3410 {lab=VSS}
C {lab_pin.sym} 620 -3410 0 0 {name=l360 sig_type=std_logic lab=VSS}
N 960 -3510 980 -3510 {lab=TREF}
C {lab_pin.sym} 980 -3510 0 1 {name=l361 sig_type=std_logic lab=TREF}
N 960 -3490 980 -3490 {lab=TREF}
C {lab_pin.sym} 980 -3490 0 1 {name=l362 sig_type=std_logic lab=TREF}
N 960 -3470 980 -3470 {lab=TREF}
C {lab_pin.sym} 980 -3470 0 1 {name=l363 sig_type=std_logic lab=TREF}
N 960 -3450 980 -3450 {lab=VSS}
C {lab_pin.sym} 980 -3450 0 1 {name=l364 sig_type=std_logic lab=VSS}
N 960 -3430 980 -3430 {lab=VSS}
C {lab_pin.sym} 980 -3430 0 1 {name=l365 sig_type=std_logic lab=VSS}
T {TREF idle unit: source off, IP switch on, QN drain on VSS so that TREF carries OUTIP's capacitance} 740 -3370 0 0 0.2 0.2 {layer=8}
C {wadq_unit.sym} 1400 -3400 0 0 {name=xidle6}
N 1240 -3510 1220 -3510 {lab=VSS}
C {lab_pin.sym} 1220 -3510 0 0 {name=l366 sig_type=std_logic lab=VSS}
N 1240 -3490 1220 -3490 {lab=VCAS}
C {lab_pin.sym} 1220 -3490 0 0 {name=l367 sig_type=std_logic lab=VCAS}
N 1240 -3470 1220 -3470 {lab=VDD}
C {lab_pin.sym} 1220 -3470 0 0 {name=l368 sig_type=std_logic lab=VDD}
N 1240 -3450 1220 -3450 {lab=VSS}
C {lab_pin.sym} 1220 -3450 0 0 {name=l369 sig_type=std_logic lab=VSS}
N 1240 -3430 1220 -3430 {lab=VSS}
C {lab_pin.sym} 1220 -3430 0 0 {name=l370 sig_type=std_logic lab=VSS}
N 1240 -3410 1220 -3410 {lab=VSS}
C {lab_pin.sym} 1220 -3410 0 0 {name=l371 sig_type=std_logic lab=VSS}
N 1560 -3510 1580 -3510 {lab=TREF}
C {lab_pin.sym} 1580 -3510 0 1 {name=l372 sig_type=std_logic lab=TREF}
N 1560 -3490 1580 -3490 {lab=TREF}
C {lab_pin.sym} 1580 -3490 0 1 {name=l373 sig_type=std_logic lab=TREF}
N 1560 -3470 1580 -3470 {lab=TREF}
C {lab_pin.sym} 1580 -3470 0 1 {name=l374 sig_type=std_logic lab=TREF}
N 1560 -3450 1580 -3450 {lab=VSS}
C {lab_pin.sym} 1580 -3450 0 1 {name=l375 sig_type=std_logic lab=VSS}
N 1560 -3430 1580 -3430 {lab=VSS}
C {lab_pin.sym} 1580 -3430 0 1 {name=l376 sig_type=std_logic lab=VSS}
T {TREF idle unit: source off, IP switch on, QN drain on VSS so that TREF carries OUTIP's capacitance} 1340 -3370 0 0 0.2 0.2 {layer=8}
C {wadq_unit.sym} 2000 -3400 0 0 {name=xidle7}
N 1840 -3510 1820 -3510 {lab=VSS}
C {lab_pin.sym} 1820 -3510 0 0 {name=l377 sig_type=std_logic lab=VSS}
N 1840 -3490 1820 -3490 {lab=VCAS}
C {lab_pin.sym} 1820 -3490 0 0 {name=l378 sig_type=std_logic lab=VCAS}
N 1840 -3470 1820 -3470 {lab=VDD}
C {lab_pin.sym} 1820 -3470 0 0 {name=l379 sig_type=std_logic lab=VDD}
N 1840 -3450 1820 -3450 {lab=VSS}
C {lab_pin.sym} 1820 -3450 0 0 {name=l380 sig_type=std_logic lab=VSS}
N 1840 -3430 1820 -3430 {lab=VSS}
C {lab_pin.sym} 1820 -3430 0 0 {name=l381 sig_type=std_logic lab=VSS}
N 1840 -3410 1820 -3410 {lab=VSS}
C {lab_pin.sym} 1820 -3410 0 0 {name=l382 sig_type=std_logic lab=VSS}
N 2160 -3510 2180 -3510 {lab=TREF}
C {lab_pin.sym} 2180 -3510 0 1 {name=l383 sig_type=std_logic lab=TREF}
N 2160 -3490 2180 -3490 {lab=TREF}
C {lab_pin.sym} 2180 -3490 0 1 {name=l384 sig_type=std_logic lab=TREF}
N 2160 -3470 2180 -3470 {lab=TREF}
C {lab_pin.sym} 2180 -3470 0 1 {name=l385 sig_type=std_logic lab=TREF}
N 2160 -3450 2180 -3450 {lab=VSS}
C {lab_pin.sym} 2180 -3450 0 1 {name=l386 sig_type=std_logic lab=VSS}
N 2160 -3430 2180 -3430 {lab=VSS}
C {lab_pin.sym} 2180 -3430 0 1 {name=l387 sig_type=std_logic lab=VSS}
T {TREF idle unit: source off, IP switch on, QN drain on VSS so that TREF carries OUTIP's capacitance} 1940 -3370 0 0 0.2 0.2 {layer=8}
