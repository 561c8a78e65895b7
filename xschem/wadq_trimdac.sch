v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=VBPC}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=H}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=T4}
C {ipin.sym} -400 -560 0 0 {name=p7 lab=T3}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=T2}
C {ipin.sym} -400 -480 0 0 {name=p9 lab=T1}
C {ipin.sym} -400 -440 0 0 {name=p10 lab=T0}
C {opin.sym} -400 -400 0 0 {name=p11 lab=IOUT}
T {Ring base current, 0.92 of a cell} -60 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB1
l=0.5u
w=0.5u
ng=1
m=368
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=VDD}
C {lab_pin.sym} 20 -50 3 0 {name=l1 sig_type=std_logic lab=VDD}
N 20 30 20 50 {lab=NB}
C {lab_pin.sym} 20 50 1 0 {name=l2 sig_type=std_logic lab=NB}
N -20 0 -40 0 {lab=VBP}
C {lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=VBP}
N 20 0 40 0 {lab=VDD}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {368 x 0.1 uA from the bias mirror} 45 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MB2
l=0.5u
w=0.5u
ng=1
m=368
model=sg13_lv_pmos
spiceprefix=X
}
N 380 -30 380 -50 {lab=NB}
C {lab_pin.sym} 380 -50 3 0 {name=l5 sig_type=std_logic lab=NB}
N 380 30 380 50 {lab=IOUT}
C {lab_pin.sym} 380 50 1 0 {name=l6 sig_type=std_logic lab=IOUT}
N 340 0 320 0 {lab=VBPC}
C {lab_pin.sym} 320 0 0 0 {name=l7 sig_type=std_logic lab=VBPC}
N 380 0 400 0 {lab=VDD}
C {lab_pin.sym} 400 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {cascode, same as the bias diode's} 405 45 0 0 0.2 0.2 {}
T {Reference for the long trim units} -60 290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MR1
l=0.5u
w=0.5u
ng=1
m=20
model=sg13_lv_pmos
spiceprefix=X
}
N 20 370 20 350 {lab=VDD}
C {lab_pin.sym} 20 350 3 0 {name=l9 sig_type=std_logic lab=VDD}
N 20 430 20 450 {lab=NR}
C {lab_pin.sym} 20 450 1 0 {name=l10 sig_type=std_logic lab=NR}
N -20 400 -40 400 {lab=VBP}
C {lab_pin.sym} -40 400 0 0 {name=l11 sig_type=std_logic lab=VBP}
N 20 400 40 400 {lab=VDD}
C {lab_pin.sym} 40 400 2 0 {name=l12 sig_type=std_logic lab=VDD}
T {20 x 0.1 uA, same device as the bias} 45 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 400 0 0 {name=MR2
l=0.5u
w=0.5u
ng=1
m=20
model=sg13_lv_pmos
spiceprefix=X
}
N 380 370 380 350 {lab=NR}
C {lab_pin.sym} 380 350 3 0 {name=l13 sig_type=std_logic lab=NR}
N 380 430 380 450 {lab=NK}
C {lab_pin.sym} 380 450 1 0 {name=l14 sig_type=std_logic lab=NK}
N 340 400 320 400 {lab=VBPC}
C {lab_pin.sym} 320 400 0 0 {name=l15 sig_type=std_logic lab=VBPC}
N 380 400 400 400 {lab=VDD}
C {lab_pin.sym} 400 400 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {cascode} 405 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=MN1
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 370 740 350 {lab=NM}
C {lab_pin.sym} 740 350 3 0 {name=l17 sig_type=std_logic lab=NM}
N 740 430 740 450 {lab=VSS}
C {lab_pin.sym} 740 450 1 0 {name=l18 sig_type=std_logic lab=VSS}
N 700 400 680 400 {lab=NM}
C {lab_pin.sym} 680 400 0 0 {name=l19 sig_type=std_logic lab=NM}
N 740 400 760 400 {lab=VSS}
C {lab_pin.sym} 760 400 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {WL 16 um2, mirror error is a gain error} 765 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 400 0 0 {name=MN2
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1100 370 1100 350 {lab=NL}
C {lab_pin.sym} 1100 350 3 0 {name=l21 sig_type=std_logic lab=NL}
N 1100 430 1100 450 {lab=VSS}
C {lab_pin.sym} 1100 450 1 0 {name=l22 sig_type=std_logic lab=VSS}
N 1060 400 1040 400 {lab=NM}
C {lab_pin.sym} 1040 400 0 0 {name=l23 sig_type=std_logic lab=NM}
N 1100 400 1120 400 {lab=VSS}
C {lab_pin.sym} 1120 400 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {WL 16 um2, mirror error is a gain error} 1125 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=MN3
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1460 370 1460 350 {lab=NK}
C {lab_pin.sym} 1460 350 3 0 {name=l25 sig_type=std_logic lab=NK}
N 1460 430 1460 450 {lab=NM}
C {lab_pin.sym} 1460 450 1 0 {name=l26 sig_type=std_logic lab=NM}
N 1420 400 1400 400 {lab=NK}
C {lab_pin.sym} 1400 400 0 0 {name=l27 sig_type=std_logic lab=NK}
N 1460 400 1480 400 {lab=VSS}
C {lab_pin.sym} 1480 400 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {cascode diode, matches the mirror drains} 1485 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MN4
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 370 1820 350 {lab=VBL}
C {lab_pin.sym} 1820 350 3 0 {name=l29 sig_type=std_logic lab=VBL}
N 1820 430 1820 450 {lab=NL}
C {lab_pin.sym} 1820 450 1 0 {name=l30 sig_type=std_logic lab=NL}
N 1780 400 1760 400 {lab=NK}
C {lab_pin.sym} 1760 400 0 0 {name=l31 sig_type=std_logic lab=NK}
N 1820 400 1840 400 {lab=VSS}
C {lab_pin.sym} 1840 400 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {cascode, weak inversion needs equal drains} 1845 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 400 0 0 {name=MD
l=3u
w=1u
ng=1
m=20
model=sg13_lv_pmos
spiceprefix=X
}
N 2180 370 2180 350 {lab=VDD}
C {lab_pin.sym} 2180 350 3 0 {name=l33 sig_type=std_logic lab=VDD}
N 2180 430 2180 450 {lab=ND}
C {lab_pin.sym} 2180 450 1 0 {name=l34 sig_type=std_logic lab=ND}
N 2140 400 2120 400 {lab=VBL}
C {lab_pin.sym} 2120 400 0 0 {name=l35 sig_type=std_logic lab=VBL}
N 2180 400 2200 400 {lab=VDD}
C {lab_pin.sym} 2200 400 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {20 units, sets VBL for 0.1 uA each} 2205 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 400 0 0 {name=MDC
l=0.5u
w=0.5u
ng=1
m=20
model=sg13_lv_pmos
spiceprefix=X
}
N 2540 370 2540 350 {lab=ND}
C {lab_pin.sym} 2540 350 3 0 {name=l37 sig_type=std_logic lab=ND}
N 2540 430 2540 450 {lab=VBL}
C {lab_pin.sym} 2540 450 1 0 {name=l38 sig_type=std_logic lab=VBL}
N 2500 400 2480 400 {lab=VBPC}
C {lab_pin.sym} 2480 400 0 0 {name=l39 sig_type=std_logic lab=VBPC}
N 2540 400 2560 400 {lab=VDD}
C {lab_pin.sym} 2560 400 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {cascode, units see the same drain voltage} 2565 445 0 0 0.2 0.2 {}
T {Half step, 1 x 0.1 uA} -60 690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MSH
l=3u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 770 20 750 {lab=VDD}
C {lab_pin.sym} 20 750 3 0 {name=l41 sig_type=std_logic lab=VDD}
N 20 830 20 850 {lab=nch}
C {lab_pin.sym} 20 850 1 0 {name=l42 sig_type=std_logic lab=nch}
N -20 800 -40 800 {lab=VBL}
C {lab_pin.sym} -40 800 0 0 {name=l43 sig_type=std_logic lab=VBL}
N 20 800 40 800 {lab=VDD}
C {lab_pin.sym} 40 800 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {L 3 um, unit sigma about 2.4 %} 45 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 800 0 0 {name=MCH
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 380 770 380 750 {lab=nch}
C {lab_pin.sym} 380 750 3 0 {name=l45 sig_type=std_logic lab=nch}
N 380 830 380 850 {lab=nsh}
C {lab_pin.sym} 380 850 1 0 {name=l46 sig_type=std_logic lab=nsh}
N 340 800 320 800 {lab=VBPC}
C {lab_pin.sym} 320 800 0 0 {name=l47 sig_type=std_logic lab=VBPC}
N 380 800 400 800 {lab=VDD}
C {lab_pin.sym} 400 800 2 0 {name=l48 sig_type=std_logic lab=VDD}
T {cascode} 405 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=MOH
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 740 770 740 750 {lab=nsh}
C {lab_pin.sym} 740 750 3 0 {name=l49 sig_type=std_logic lab=nsh}
N 740 830 740 850 {lab=IOUT}
C {lab_pin.sym} 740 850 1 0 {name=l50 sig_type=std_logic lab=IOUT}
N 700 800 680 800 {lab=h_n}
C {lab_pin.sym} 680 800 0 0 {name=l51 sig_type=std_logic lab=h_n}
N 740 800 760 800 {lab=VDD}
C {lab_pin.sym} 760 800 2 0 {name=l52 sig_type=std_logic lab=VDD}
T {steers to IOUT, small drop} 765 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 800 0 0 {name=MDH
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1100 770 1100 750 {lab=nsh}
C {lab_pin.sym} 1100 750 3 0 {name=l53 sig_type=std_logic lab=nsh}
N 1100 830 1100 850 {lab=VSS}
C {lab_pin.sym} 1100 850 1 0 {name=l54 sig_type=std_logic lab=VSS}
N 1060 800 1040 800 {lab=h_d}
C {lab_pin.sym} 1040 800 0 0 {name=l55 sig_type=std_logic lab=h_d}
N 1100 800 1120 800 {lab=VDD}
C {lab_pin.sym} 1120 800 2 0 {name=l56 sig_type=std_logic lab=VDD}
T {steers to VSS} 1125 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 800 0 0 {name=MIPH
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1460 770 1460 750 {lab=VDD}
C {lab_pin.sym} 1460 750 3 0 {name=l57 sig_type=std_logic lab=VDD}
N 1460 830 1460 850 {lab=h_n}
C {lab_pin.sym} 1460 850 1 0 {name=l58 sig_type=std_logic lab=h_n}
N 1420 800 1400 800 {lab=H}
C {lab_pin.sym} 1400 800 0 0 {name=l59 sig_type=std_logic lab=H}
N 1460 800 1480 800 {lab=VDD}
C {lab_pin.sym} 1480 800 2 0 {name=l60 sig_type=std_logic lab=VDD}
T {inverter} 1485 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MINH
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 770 1820 750 {lab=h_n}
C {lab_pin.sym} 1820 750 3 0 {name=l61 sig_type=std_logic lab=h_n}
N 1820 830 1820 850 {lab=VSS}
C {lab_pin.sym} 1820 850 1 0 {name=l62 sig_type=std_logic lab=VSS}
N 1780 800 1760 800 {lab=H}
C {lab_pin.sym} 1760 800 0 0 {name=l63 sig_type=std_logic lab=H}
N 1820 800 1840 800 {lab=VSS}
C {lab_pin.sym} 1840 800 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {inverter} 1845 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 800 0 0 {name=MJPH
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2180 770 2180 750 {lab=VDD}
C {lab_pin.sym} 2180 750 3 0 {name=l65 sig_type=std_logic lab=VDD}
N 2180 830 2180 850 {lab=h_d}
C {lab_pin.sym} 2180 850 1 0 {name=l66 sig_type=std_logic lab=h_d}
N 2140 800 2120 800 {lab=h_n}
C {lab_pin.sym} 2120 800 0 0 {name=l67 sig_type=std_logic lab=h_n}
N 2180 800 2200 800 {lab=VDD}
C {lab_pin.sym} 2200 800 2 0 {name=l68 sig_type=std_logic lab=VDD}
T {second inverter} 2205 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 800 0 0 {name=MJNH
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2540 770 2540 750 {lab=h_d}
C {lab_pin.sym} 2540 750 3 0 {name=l69 sig_type=std_logic lab=h_d}
N 2540 830 2540 850 {lab=VSS}
C {lab_pin.sym} 2540 850 1 0 {name=l70 sig_type=std_logic lab=VSS}
N 2500 800 2480 800 {lab=h_n}
C {lab_pin.sym} 2480 800 0 0 {name=l71 sig_type=std_logic lab=h_n}
N 2540 800 2560 800 {lab=VSS}
C {lab_pin.sym} 2560 800 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {second inverter} 2565 845 0 0 0.2 0.2 {}
T {Bit 0, 2 x 0.1 uA} -60 1090 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MST0
l=3u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1170 20 1150 {lab=VDD}
C {lab_pin.sym} 20 1150 3 0 {name=l73 sig_type=std_logic lab=VDD}
N 20 1230 20 1250 {lab=nct0}
C {lab_pin.sym} 20 1250 1 0 {name=l74 sig_type=std_logic lab=nct0}
N -20 1200 -40 1200 {lab=VBL}
C {lab_pin.sym} -40 1200 0 0 {name=l75 sig_type=std_logic lab=VBL}
N 20 1200 40 1200 {lab=VDD}
C {lab_pin.sym} 40 1200 2 0 {name=l76 sig_type=std_logic lab=VDD}
T {L 3 um, unit sigma about 2.4 %} 45 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1200 0 0 {name=MCT0
l=0.5u
w=0.5u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
N 380 1170 380 1150 {lab=nct0}
C {lab_pin.sym} 380 1150 3 0 {name=l77 sig_type=std_logic lab=nct0}
N 380 1230 380 1250 {lab=nst0}
C {lab_pin.sym} 380 1250 1 0 {name=l78 sig_type=std_logic lab=nst0}
N 340 1200 320 1200 {lab=VBPC}
C {lab_pin.sym} 320 1200 0 0 {name=l79 sig_type=std_logic lab=VBPC}
N 380 1200 400 1200 {lab=VDD}
C {lab_pin.sym} 400 1200 2 0 {name=l80 sig_type=std_logic lab=VDD}
T {cascode} 405 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=MOT0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 740 1170 740 1150 {lab=nst0}
C {lab_pin.sym} 740 1150 3 0 {name=l81 sig_type=std_logic lab=nst0}
N 740 1230 740 1250 {lab=IOUT}
C {lab_pin.sym} 740 1250 1 0 {name=l82 sig_type=std_logic lab=IOUT}
N 700 1200 680 1200 {lab=t0_n}
C {lab_pin.sym} 680 1200 0 0 {name=l83 sig_type=std_logic lab=t0_n}
N 740 1200 760 1200 {lab=VDD}
C {lab_pin.sym} 760 1200 2 0 {name=l84 sig_type=std_logic lab=VDD}
T {steers to IOUT, small drop} 765 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1200 0 0 {name=MDT0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1100 1170 1100 1150 {lab=nst0}
C {lab_pin.sym} 1100 1150 3 0 {name=l85 sig_type=std_logic lab=nst0}
N 1100 1230 1100 1250 {lab=VSS}
C {lab_pin.sym} 1100 1250 1 0 {name=l86 sig_type=std_logic lab=VSS}
N 1060 1200 1040 1200 {lab=t0_d}
C {lab_pin.sym} 1040 1200 0 0 {name=l87 sig_type=std_logic lab=t0_d}
N 1100 1200 1120 1200 {lab=VDD}
C {lab_pin.sym} 1120 1200 2 0 {name=l88 sig_type=std_logic lab=VDD}
T {steers to VSS} 1125 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1200 0 0 {name=MIPT0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1460 1170 1460 1150 {lab=VDD}
C {lab_pin.sym} 1460 1150 3 0 {name=l89 sig_type=std_logic lab=VDD}
N 1460 1230 1460 1250 {lab=t0_n}
C {lab_pin.sym} 1460 1250 1 0 {name=l90 sig_type=std_logic lab=t0_n}
N 1420 1200 1400 1200 {lab=T0}
C {lab_pin.sym} 1400 1200 0 0 {name=l91 sig_type=std_logic lab=T0}
N 1460 1200 1480 1200 {lab=VDD}
C {lab_pin.sym} 1480 1200 2 0 {name=l92 sig_type=std_logic lab=VDD}
T {inverter} 1485 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MINT0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 1170 1820 1150 {lab=t0_n}
C {lab_pin.sym} 1820 1150 3 0 {name=l93 sig_type=std_logic lab=t0_n}
N 1820 1230 1820 1250 {lab=VSS}
C {lab_pin.sym} 1820 1250 1 0 {name=l94 sig_type=std_logic lab=VSS}
N 1780 1200 1760 1200 {lab=T0}
C {lab_pin.sym} 1760 1200 0 0 {name=l95 sig_type=std_logic lab=T0}
N 1820 1200 1840 1200 {lab=VSS}
C {lab_pin.sym} 1840 1200 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {inverter} 1845 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1200 0 0 {name=MJPT0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2180 1170 2180 1150 {lab=VDD}
C {lab_pin.sym} 2180 1150 3 0 {name=l97 sig_type=std_logic lab=VDD}
N 2180 1230 2180 1250 {lab=t0_d}
C {lab_pin.sym} 2180 1250 1 0 {name=l98 sig_type=std_logic lab=t0_d}
N 2140 1200 2120 1200 {lab=t0_n}
C {lab_pin.sym} 2120 1200 0 0 {name=l99 sig_type=std_logic lab=t0_n}
N 2180 1200 2200 1200 {lab=VDD}
C {lab_pin.sym} 2200 1200 2 0 {name=l100 sig_type=std_logic lab=VDD}
T {second inverter} 2205 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1200 0 0 {name=MJNT0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2540 1170 2540 1150 {lab=t0_d}
C {lab_pin.sym} 2540 1150 3 0 {name=l101 sig_type=std_logic lab=t0_d}
N 2540 1230 2540 1250 {lab=VSS}
C {lab_pin.sym} 2540 1250 1 0 {name=l102 sig_type=std_logic lab=VSS}
N 2500 1200 2480 1200 {lab=t0_n}
C {lab_pin.sym} 2480 1200 0 0 {name=l103 sig_type=std_logic lab=t0_n}
N 2540 1200 2560 1200 {lab=VSS}
C {lab_pin.sym} 2560 1200 2 0 {name=l104 sig_type=std_logic lab=VSS}
T {second inverter} 2565 1245 0 0 0.2 0.2 {}
T {Bit 1, 4 x 0.1 uA} -60 1490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MST1
l=3u
w=1u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1570 20 1550 {lab=VDD}
C {lab_pin.sym} 20 1550 3 0 {name=l105 sig_type=std_logic lab=VDD}
N 20 1630 20 1650 {lab=nct1}
C {lab_pin.sym} 20 1650 1 0 {name=l106 sig_type=std_logic lab=nct1}
N -20 1600 -40 1600 {lab=VBL}
C {lab_pin.sym} -40 1600 0 0 {name=l107 sig_type=std_logic lab=VBL}
N 20 1600 40 1600 {lab=VDD}
C {lab_pin.sym} 40 1600 2 0 {name=l108 sig_type=std_logic lab=VDD}
T {L 3 um, unit sigma about 2.4 %} 45 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1600 0 0 {name=MCT1
l=0.5u
w=0.5u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
N 380 1570 380 1550 {lab=nct1}
C {lab_pin.sym} 380 1550 3 0 {name=l109 sig_type=std_logic lab=nct1}
N 380 1630 380 1650 {lab=nst1}
C {lab_pin.sym} 380 1650 1 0 {name=l110 sig_type=std_logic lab=nst1}
N 340 1600 320 1600 {lab=VBPC}
C {lab_pin.sym} 320 1600 0 0 {name=l111 sig_type=std_logic lab=VBPC}
N 380 1600 400 1600 {lab=VDD}
C {lab_pin.sym} 400 1600 2 0 {name=l112 sig_type=std_logic lab=VDD}
T {cascode} 405 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1600 0 0 {name=MOT1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 740 1570 740 1550 {lab=nst1}
C {lab_pin.sym} 740 1550 3 0 {name=l113 sig_type=std_logic lab=nst1}
N 740 1630 740 1650 {lab=IOUT}
C {lab_pin.sym} 740 1650 1 0 {name=l114 sig_type=std_logic lab=IOUT}
N 700 1600 680 1600 {lab=t1_n}
C {lab_pin.sym} 680 1600 0 0 {name=l115 sig_type=std_logic lab=t1_n}
N 740 1600 760 1600 {lab=VDD}
C {lab_pin.sym} 760 1600 2 0 {name=l116 sig_type=std_logic lab=VDD}
T {steers to IOUT, small drop} 765 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1600 0 0 {name=MDT1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1100 1570 1100 1550 {lab=nst1}
C {lab_pin.sym} 1100 1550 3 0 {name=l117 sig_type=std_logic lab=nst1}
N 1100 1630 1100 1650 {lab=VSS}
C {lab_pin.sym} 1100 1650 1 0 {name=l118 sig_type=std_logic lab=VSS}
N 1060 1600 1040 1600 {lab=t1_d}
C {lab_pin.sym} 1040 1600 0 0 {name=l119 sig_type=std_logic lab=t1_d}
N 1100 1600 1120 1600 {lab=VDD}
C {lab_pin.sym} 1120 1600 2 0 {name=l120 sig_type=std_logic lab=VDD}
T {steers to VSS} 1125 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1600 0 0 {name=MIPT1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1460 1570 1460 1550 {lab=VDD}
C {lab_pin.sym} 1460 1550 3 0 {name=l121 sig_type=std_logic lab=VDD}
N 1460 1630 1460 1650 {lab=t1_n}
C {lab_pin.sym} 1460 1650 1 0 {name=l122 sig_type=std_logic lab=t1_n}
N 1420 1600 1400 1600 {lab=T1}
C {lab_pin.sym} 1400 1600 0 0 {name=l123 sig_type=std_logic lab=T1}
N 1460 1600 1480 1600 {lab=VDD}
C {lab_pin.sym} 1480 1600 2 0 {name=l124 sig_type=std_logic lab=VDD}
T {inverter} 1485 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=MINT1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 1570 1820 1550 {lab=t1_n}
C {lab_pin.sym} 1820 1550 3 0 {name=l125 sig_type=std_logic lab=t1_n}
N 1820 1630 1820 1650 {lab=VSS}
C {lab_pin.sym} 1820 1650 1 0 {name=l126 sig_type=std_logic lab=VSS}
N 1780 1600 1760 1600 {lab=T1}
C {lab_pin.sym} 1760 1600 0 0 {name=l127 sig_type=std_logic lab=T1}
N 1820 1600 1840 1600 {lab=VSS}
C {lab_pin.sym} 1840 1600 2 0 {name=l128 sig_type=std_logic lab=VSS}
T {inverter} 1845 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1600 0 0 {name=MJPT1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2180 1570 2180 1550 {lab=VDD}
C {lab_pin.sym} 2180 1550 3 0 {name=l129 sig_type=std_logic lab=VDD}
N 2180 1630 2180 1650 {lab=t1_d}
C {lab_pin.sym} 2180 1650 1 0 {name=l130 sig_type=std_logic lab=t1_d}
N 2140 1600 2120 1600 {lab=t1_n}
C {lab_pin.sym} 2120 1600 0 0 {name=l131 sig_type=std_logic lab=t1_n}
N 2180 1600 2200 1600 {lab=VDD}
C {lab_pin.sym} 2200 1600 2 0 {name=l132 sig_type=std_logic lab=VDD}
T {second inverter} 2205 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1600 0 0 {name=MJNT1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2540 1570 2540 1550 {lab=t1_d}
C {lab_pin.sym} 2540 1550 3 0 {name=l133 sig_type=std_logic lab=t1_d}
N 2540 1630 2540 1650 {lab=VSS}
C {lab_pin.sym} 2540 1650 1 0 {name=l134 sig_type=std_logic lab=VSS}
N 2500 1600 2480 1600 {lab=t1_n}
C {lab_pin.sym} 2480 1600 0 0 {name=l135 sig_type=std_logic lab=t1_n}
N 2540 1600 2560 1600 {lab=VSS}
C {lab_pin.sym} 2560 1600 2 0 {name=l136 sig_type=std_logic lab=VSS}
T {second inverter} 2565 1645 0 0 0.2 0.2 {}
T {Bit 2, 8 x 0.1 uA} -60 1890 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MST2
l=3u
w=1u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1970 20 1950 {lab=VDD}
C {lab_pin.sym} 20 1950 3 0 {name=l137 sig_type=std_logic lab=VDD}
N 20 2030 20 2050 {lab=nct2}
C {lab_pin.sym} 20 2050 1 0 {name=l138 sig_type=std_logic lab=nct2}
N -20 2000 -40 2000 {lab=VBL}
C {lab_pin.sym} -40 2000 0 0 {name=l139 sig_type=std_logic lab=VBL}
N 20 2000 40 2000 {lab=VDD}
C {lab_pin.sym} 40 2000 2 0 {name=l140 sig_type=std_logic lab=VDD}
T {L 3 um, unit sigma about 2.4 %} 45 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2000 0 0 {name=MCT2
l=0.5u
w=0.5u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
N 380 1970 380 1950 {lab=nct2}
C {lab_pin.sym} 380 1950 3 0 {name=l141 sig_type=std_logic lab=nct2}
N 380 2030 380 2050 {lab=nst2}
C {lab_pin.sym} 380 2050 1 0 {name=l142 sig_type=std_logic lab=nst2}
N 340 2000 320 2000 {lab=VBPC}
C {lab_pin.sym} 320 2000 0 0 {name=l143 sig_type=std_logic lab=VBPC}
N 380 2000 400 2000 {lab=VDD}
C {lab_pin.sym} 400 2000 2 0 {name=l144 sig_type=std_logic lab=VDD}
T {cascode} 405 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2000 0 0 {name=MOT2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 740 1970 740 1950 {lab=nst2}
C {lab_pin.sym} 740 1950 3 0 {name=l145 sig_type=std_logic lab=nst2}
N 740 2030 740 2050 {lab=IOUT}
C {lab_pin.sym} 740 2050 1 0 {name=l146 sig_type=std_logic lab=IOUT}
N 700 2000 680 2000 {lab=t2_n}
C {lab_pin.sym} 680 2000 0 0 {name=l147 sig_type=std_logic lab=t2_n}
N 740 2000 760 2000 {lab=VDD}
C {lab_pin.sym} 760 2000 2 0 {name=l148 sig_type=std_logic lab=VDD}
T {steers to IOUT, small drop} 765 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2000 0 0 {name=MDT2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1100 1970 1100 1950 {lab=nst2}
C {lab_pin.sym} 1100 1950 3 0 {name=l149 sig_type=std_logic lab=nst2}
N 1100 2030 1100 2050 {lab=VSS}
C {lab_pin.sym} 1100 2050 1 0 {name=l150 sig_type=std_logic lab=VSS}
N 1060 2000 1040 2000 {lab=t2_d}
C {lab_pin.sym} 1040 2000 0 0 {name=l151 sig_type=std_logic lab=t2_d}
N 1100 2000 1120 2000 {lab=VDD}
C {lab_pin.sym} 1120 2000 2 0 {name=l152 sig_type=std_logic lab=VDD}
T {steers to VSS} 1125 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2000 0 0 {name=MIPT2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1460 1970 1460 1950 {lab=VDD}
C {lab_pin.sym} 1460 1950 3 0 {name=l153 sig_type=std_logic lab=VDD}
N 1460 2030 1460 2050 {lab=t2_n}
C {lab_pin.sym} 1460 2050 1 0 {name=l154 sig_type=std_logic lab=t2_n}
N 1420 2000 1400 2000 {lab=T2}
C {lab_pin.sym} 1400 2000 0 0 {name=l155 sig_type=std_logic lab=T2}
N 1460 2000 1480 2000 {lab=VDD}
C {lab_pin.sym} 1480 2000 2 0 {name=l156 sig_type=std_logic lab=VDD}
T {inverter} 1485 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=MINT2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 1970 1820 1950 {lab=t2_n}
C {lab_pin.sym} 1820 1950 3 0 {name=l157 sig_type=std_logic lab=t2_n}
N 1820 2030 1820 2050 {lab=VSS}
C {lab_pin.sym} 1820 2050 1 0 {name=l158 sig_type=std_logic lab=VSS}
N 1780 2000 1760 2000 {lab=T2}
C {lab_pin.sym} 1760 2000 0 0 {name=l159 sig_type=std_logic lab=T2}
N 1820 2000 1840 2000 {lab=VSS}
C {lab_pin.sym} 1840 2000 2 0 {name=l160 sig_type=std_logic lab=VSS}
T {inverter} 1845 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2000 0 0 {name=MJPT2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2180 1970 2180 1950 {lab=VDD}
C {lab_pin.sym} 2180 1950 3 0 {name=l161 sig_type=std_logic lab=VDD}
N 2180 2030 2180 2050 {lab=t2_d}
C {lab_pin.sym} 2180 2050 1 0 {name=l162 sig_type=std_logic lab=t2_d}
N 2140 2000 2120 2000 {lab=t2_n}
C {lab_pin.sym} 2120 2000 0 0 {name=l163 sig_type=std_logic lab=t2_n}
N 2180 2000 2200 2000 {lab=VDD}
C {lab_pin.sym} 2200 2000 2 0 {name=l164 sig_type=std_logic lab=VDD}
T {second inverter} 2205 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2000 0 0 {name=MJNT2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2540 1970 2540 1950 {lab=t2_d}
C {lab_pin.sym} 2540 1950 3 0 {name=l165 sig_type=std_logic lab=t2_d}
N 2540 2030 2540 2050 {lab=VSS}
C {lab_pin.sym} 2540 2050 1 0 {name=l166 sig_type=std_logic lab=VSS}
N 2500 2000 2480 2000 {lab=t2_n}
C {lab_pin.sym} 2480 2000 0 0 {name=l167 sig_type=std_logic lab=t2_n}
N 2540 2000 2560 2000 {lab=VSS}
C {lab_pin.sym} 2560 2000 2 0 {name=l168 sig_type=std_logic lab=VSS}
T {second inverter} 2565 2045 0 0 0.2 0.2 {}
T {Bit 3, 16 x 0.1 uA} -60 2290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MST3
l=3u
w=1u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
N 20 2370 20 2350 {lab=VDD}
C {lab_pin.sym} 20 2350 3 0 {name=l169 sig_type=std_logic lab=VDD}
N 20 2430 20 2450 {lab=nct3}
C {lab_pin.sym} 20 2450 1 0 {name=l170 sig_type=std_logic lab=nct3}
N -20 2400 -40 2400 {lab=VBL}
C {lab_pin.sym} -40 2400 0 0 {name=l171 sig_type=std_logic lab=VBL}
N 20 2400 40 2400 {lab=VDD}
C {lab_pin.sym} 40 2400 2 0 {name=l172 sig_type=std_logic lab=VDD}
T {L 3 um, unit sigma about 2.4 %} 45 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2400 0 0 {name=MCT3
l=0.5u
w=0.5u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
N 380 2370 380 2350 {lab=nct3}
C {lab_pin.sym} 380 2350 3 0 {name=l173 sig_type=std_logic lab=nct3}
N 380 2430 380 2450 {lab=nst3}
C {lab_pin.sym} 380 2450 1 0 {name=l174 sig_type=std_logic lab=nst3}
N 340 2400 320 2400 {lab=VBPC}
C {lab_pin.sym} 320 2400 0 0 {name=l175 sig_type=std_logic lab=VBPC}
N 380 2400 400 2400 {lab=VDD}
C {lab_pin.sym} 400 2400 2 0 {name=l176 sig_type=std_logic lab=VDD}
T {cascode} 405 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2400 0 0 {name=MOT3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 740 2370 740 2350 {lab=nst3}
C {lab_pin.sym} 740 2350 3 0 {name=l177 sig_type=std_logic lab=nst3}
N 740 2430 740 2450 {lab=IOUT}
C {lab_pin.sym} 740 2450 1 0 {name=l178 sig_type=std_logic lab=IOUT}
N 700 2400 680 2400 {lab=t3_n}
C {lab_pin.sym} 680 2400 0 0 {name=l179 sig_type=std_logic lab=t3_n}
N 740 2400 760 2400 {lab=VDD}
C {lab_pin.sym} 760 2400 2 0 {name=l180 sig_type=std_logic lab=VDD}
T {steers to IOUT, small drop} 765 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2400 0 0 {name=MDT3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1100 2370 1100 2350 {lab=nst3}
C {lab_pin.sym} 1100 2350 3 0 {name=l181 sig_type=std_logic lab=nst3}
N 1100 2430 1100 2450 {lab=VSS}
C {lab_pin.sym} 1100 2450 1 0 {name=l182 sig_type=std_logic lab=VSS}
N 1060 2400 1040 2400 {lab=t3_d}
C {lab_pin.sym} 1040 2400 0 0 {name=l183 sig_type=std_logic lab=t3_d}
N 1100 2400 1120 2400 {lab=VDD}
C {lab_pin.sym} 1120 2400 2 0 {name=l184 sig_type=std_logic lab=VDD}
T {steers to VSS} 1125 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2400 0 0 {name=MIPT3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1460 2370 1460 2350 {lab=VDD}
C {lab_pin.sym} 1460 2350 3 0 {name=l185 sig_type=std_logic lab=VDD}
N 1460 2430 1460 2450 {lab=t3_n}
C {lab_pin.sym} 1460 2450 1 0 {name=l186 sig_type=std_logic lab=t3_n}
N 1420 2400 1400 2400 {lab=T3}
C {lab_pin.sym} 1400 2400 0 0 {name=l187 sig_type=std_logic lab=T3}
N 1460 2400 1480 2400 {lab=VDD}
C {lab_pin.sym} 1480 2400 2 0 {name=l188 sig_type=std_logic lab=VDD}
T {inverter} 1485 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=MINT3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 2370 1820 2350 {lab=t3_n}
C {lab_pin.sym} 1820 2350 3 0 {name=l189 sig_type=std_logic lab=t3_n}
N 1820 2430 1820 2450 {lab=VSS}
C {lab_pin.sym} 1820 2450 1 0 {name=l190 sig_type=std_logic lab=VSS}
N 1780 2400 1760 2400 {lab=T3}
C {lab_pin.sym} 1760 2400 0 0 {name=l191 sig_type=std_logic lab=T3}
N 1820 2400 1840 2400 {lab=VSS}
C {lab_pin.sym} 1840 2400 2 0 {name=l192 sig_type=std_logic lab=VSS}
T {inverter} 1845 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2400 0 0 {name=MJPT3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2180 2370 2180 2350 {lab=VDD}
C {lab_pin.sym} 2180 2350 3 0 {name=l193 sig_type=std_logic lab=VDD}
N 2180 2430 2180 2450 {lab=t3_d}
C {lab_pin.sym} 2180 2450 1 0 {name=l194 sig_type=std_logic lab=t3_d}
N 2140 2400 2120 2400 {lab=t3_n}
C {lab_pin.sym} 2120 2400 0 0 {name=l195 sig_type=std_logic lab=t3_n}
N 2180 2400 2200 2400 {lab=VDD}
C {lab_pin.sym} 2200 2400 2 0 {name=l196 sig_type=std_logic lab=VDD}
T {second inverter} 2205 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2400 0 0 {name=MJNT3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2540 2370 2540 2350 {lab=t3_d}
C {lab_pin.sym} 2540 2350 3 0 {name=l197 sig_type=std_logic lab=t3_d}
N 2540 2430 2540 2450 {lab=VSS}
C {lab_pin.sym} 2540 2450 1 0 {name=l198 sig_type=std_logic lab=VSS}
N 2500 2400 2480 2400 {lab=t3_n}
C {lab_pin.sym} 2480 2400 0 0 {name=l199 sig_type=std_logic lab=t3_n}
N 2540 2400 2560 2400 {lab=VSS}
C {lab_pin.sym} 2560 2400 2 0 {name=l200 sig_type=std_logic lab=VSS}
T {second inverter} 2565 2445 0 0 0.2 0.2 {}
T {Bit 4, 32 x 0.1 uA} -60 2690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MST4
l=3u
w=1u
ng=1
m=32
model=sg13_lv_pmos
spiceprefix=X
}
N 20 2770 20 2750 {lab=VDD}
C {lab_pin.sym} 20 2750 3 0 {name=l201 sig_type=std_logic lab=VDD}
N 20 2830 20 2850 {lab=nct4}
C {lab_pin.sym} 20 2850 1 0 {name=l202 sig_type=std_logic lab=nct4}
N -20 2800 -40 2800 {lab=VBL}
C {lab_pin.sym} -40 2800 0 0 {name=l203 sig_type=std_logic lab=VBL}
N 20 2800 40 2800 {lab=VDD}
C {lab_pin.sym} 40 2800 2 0 {name=l204 sig_type=std_logic lab=VDD}
T {L 3 um, unit sigma about 2.4 %} 45 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2800 0 0 {name=MCT4
l=0.5u
w=0.5u
ng=1
m=32
model=sg13_lv_pmos
spiceprefix=X
}
N 380 2770 380 2750 {lab=nct4}
C {lab_pin.sym} 380 2750 3 0 {name=l205 sig_type=std_logic lab=nct4}
N 380 2830 380 2850 {lab=nst4}
C {lab_pin.sym} 380 2850 1 0 {name=l206 sig_type=std_logic lab=nst4}
N 340 2800 320 2800 {lab=VBPC}
C {lab_pin.sym} 320 2800 0 0 {name=l207 sig_type=std_logic lab=VBPC}
N 380 2800 400 2800 {lab=VDD}
C {lab_pin.sym} 400 2800 2 0 {name=l208 sig_type=std_logic lab=VDD}
T {cascode} 405 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2800 0 0 {name=MOT4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 740 2770 740 2750 {lab=nst4}
C {lab_pin.sym} 740 2750 3 0 {name=l209 sig_type=std_logic lab=nst4}
N 740 2830 740 2850 {lab=IOUT}
C {lab_pin.sym} 740 2850 1 0 {name=l210 sig_type=std_logic lab=IOUT}
N 700 2800 680 2800 {lab=t4_n}
C {lab_pin.sym} 680 2800 0 0 {name=l211 sig_type=std_logic lab=t4_n}
N 740 2800 760 2800 {lab=VDD}
C {lab_pin.sym} 760 2800 2 0 {name=l212 sig_type=std_logic lab=VDD}
T {steers to IOUT, small drop} 765 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2800 0 0 {name=MDT4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1100 2770 1100 2750 {lab=nst4}
C {lab_pin.sym} 1100 2750 3 0 {name=l213 sig_type=std_logic lab=nst4}
N 1100 2830 1100 2850 {lab=VSS}
C {lab_pin.sym} 1100 2850 1 0 {name=l214 sig_type=std_logic lab=VSS}
N 1060 2800 1040 2800 {lab=t4_d}
C {lab_pin.sym} 1040 2800 0 0 {name=l215 sig_type=std_logic lab=t4_d}
N 1100 2800 1120 2800 {lab=VDD}
C {lab_pin.sym} 1120 2800 2 0 {name=l216 sig_type=std_logic lab=VDD}
T {steers to VSS} 1125 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2800 0 0 {name=MIPT4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1460 2770 1460 2750 {lab=VDD}
C {lab_pin.sym} 1460 2750 3 0 {name=l217 sig_type=std_logic lab=VDD}
N 1460 2830 1460 2850 {lab=t4_n}
C {lab_pin.sym} 1460 2850 1 0 {name=l218 sig_type=std_logic lab=t4_n}
N 1420 2800 1400 2800 {lab=T4}
C {lab_pin.sym} 1400 2800 0 0 {name=l219 sig_type=std_logic lab=T4}
N 1460 2800 1480 2800 {lab=VDD}
C {lab_pin.sym} 1480 2800 2 0 {name=l220 sig_type=std_logic lab=VDD}
T {inverter} 1485 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2800 0 0 {name=MINT4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 2770 1820 2750 {lab=t4_n}
C {lab_pin.sym} 1820 2750 3 0 {name=l221 sig_type=std_logic lab=t4_n}
N 1820 2830 1820 2850 {lab=VSS}
C {lab_pin.sym} 1820 2850 1 0 {name=l222 sig_type=std_logic lab=VSS}
N 1780 2800 1760 2800 {lab=T4}
C {lab_pin.sym} 1760 2800 0 0 {name=l223 sig_type=std_logic lab=T4}
N 1820 2800 1840 2800 {lab=VSS}
C {lab_pin.sym} 1840 2800 2 0 {name=l224 sig_type=std_logic lab=VSS}
T {inverter} 1845 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2800 0 0 {name=MJPT4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2180 2770 2180 2750 {lab=VDD}
C {lab_pin.sym} 2180 2750 3 0 {name=l225 sig_type=std_logic lab=VDD}
N 2180 2830 2180 2850 {lab=t4_d}
C {lab_pin.sym} 2180 2850 1 0 {name=l226 sig_type=std_logic lab=t4_d}
N 2140 2800 2120 2800 {lab=t4_n}
C {lab_pin.sym} 2120 2800 0 0 {name=l227 sig_type=std_logic lab=t4_n}
N 2180 2800 2200 2800 {lab=VDD}
C {lab_pin.sym} 2200 2800 2 0 {name=l228 sig_type=std_logic lab=VDD}
T {second inverter} 2205 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2800 0 0 {name=MJNT4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2540 2770 2540 2750 {lab=t4_d}
C {lab_pin.sym} 2540 2750 3 0 {name=l229 sig_type=std_logic lab=t4_d}
N 2540 2830 2540 2850 {lab=VSS}
C {lab_pin.sym} 2540 2850 1 0 {name=l230 sig_type=std_logic lab=VSS}
N 2500 2800 2480 2800 {lab=t4_n}
C {lab_pin.sym} 2480 2800 0 0 {name=l231 sig_type=std_logic lab=t4_n}
N 2540 2800 2560 2800 {lab=VSS}
C {lab_pin.sym} 2560 2800 2 0 {name=l232 sig_type=std_logic lab=VSS}
T {second inverter} 2565 2845 0 0 0.2 0.2 {}
