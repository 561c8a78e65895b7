v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WADQ trim DAC} 160 -2540 0 0 0.4 0.4 {}
C {iopin.sym} -150 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -150 -230 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=VBP}
C {ipin.sym} -300 -290 0 0 {name=p4 lab=VBPC}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=H}
C {ipin.sym} -300 -350 0 0 {name=p6 lab=T4}
C {ipin.sym} -300 -380 0 0 {name=p7 lab=T3}
C {ipin.sym} -300 -410 0 0 {name=p8 lab=T2}
C {ipin.sym} -300 -440 0 0 {name=p9 lab=T1}
C {ipin.sym} -300 -470 0 0 {name=p10 lab=T0}
C {opin.sym} -150 -500 0 0 {name=p11 lab=IOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MB1 w=0.5u l=0.5u ng=1 m=368 model=sg13_lv_pmos spiceprefix=X}
N 220 -170 220 -140 {lab=NB}
C {lab_pin.sym} 220 -140 0 0 {name=l1 sig_type=std_logic lab=NB}
N 180 -200 140 -200 {lab=VBP}
C {lab_pin.sym} 140 -200 0 0 {name=l2 sig_type=std_logic lab=VBP}
N 220 -230 220 -260 {lab=VDD}
C {lab_pin.sym} 220 -260 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 220 -200 260 -200 {lab=VDD}
C {lab_pin.sym} 260 -200 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {base, 0.92 of the bias diode} 270 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=MB2 w=0.5u l=0.5u ng=1 m=368 model=sg13_lv_pmos spiceprefix=X}
N 580 -170 580 -140 {lab=IOUT}
C {lab_pin.sym} 580 -140 0 0 {name=l5 sig_type=std_logic lab=IOUT}
N 540 -200 500 -200 {lab=VBPC}
C {lab_pin.sym} 500 -200 0 0 {name=l6 sig_type=std_logic lab=VBPC}
N 580 -230 580 -260 {lab=NB}
C {lab_pin.sym} 580 -260 0 0 {name=l7 sig_type=std_logic lab=NB}
N 580 -200 620 -200 {lab=VDD}
C {lab_pin.sym} 620 -200 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {base cascode} 630 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -200 0 0 {name=MSH w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 940 -170 940 -140 {lab=nsh}
C {lab_pin.sym} 940 -140 0 0 {name=l9 sig_type=std_logic lab=nsh}
N 900 -200 860 -200 {lab=VBP}
C {lab_pin.sym} 860 -200 0 0 {name=l10 sig_type=std_logic lab=VBP}
N 940 -230 940 -260 {lab=VDD}
C {lab_pin.sym} 940 -260 0 0 {name=l11 sig_type=std_logic lab=VDD}
N 940 -200 980 -200 {lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {1 x 0.1 uA} 990 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -200 0 0 {name=MCH w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1300 -170 1300 -140 {lab=ndh}
C {lab_pin.sym} 1300 -140 0 0 {name=l13 sig_type=std_logic lab=ndh}
N 1260 -200 1220 -200 {lab=VBPC}
C {lab_pin.sym} 1220 -200 0 0 {name=l14 sig_type=std_logic lab=VBPC}
N 1300 -230 1300 -260 {lab=nsh}
C {lab_pin.sym} 1300 -260 0 0 {name=l15 sig_type=std_logic lab=nsh}
N 1300 -200 1340 -200 {lab=VDD}
C {lab_pin.sym} 1340 -200 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {cascode} 1350 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -200 0 0 {name=MOH w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1660 -170 1660 -140 {lab=IOUT}
C {lab_pin.sym} 1660 -140 0 0 {name=l17 sig_type=std_logic lab=IOUT}
N 1620 -200 1580 -200 {lab=h_n}
C {lab_pin.sym} 1580 -200 0 0 {name=l18 sig_type=std_logic lab=h_n}
N 1660 -230 1660 -260 {lab=ndh}
C {lab_pin.sym} 1660 -260 0 0 {name=l19 sig_type=std_logic lab=ndh}
N 1660 -200 1700 -200 {lab=VDD}
C {lab_pin.sym} 1700 -200 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {steers to IOUT, small drop} 1710 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MDH w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2020 -170 2020 -140 {lab=VSS}
C {lab_pin.sym} 2020 -140 0 0 {name=l21 sig_type=std_logic lab=VSS}
N 1980 -200 1940 -200 {lab=h_d}
C {lab_pin.sym} 1940 -200 0 0 {name=l22 sig_type=std_logic lab=h_d}
N 2020 -230 2020 -260 {lab=ndh}
C {lab_pin.sym} 2020 -260 0 0 {name=l23 sig_type=std_logic lab=ndh}
N 2020 -200 2060 -200 {lab=VDD}
C {lab_pin.sym} 2060 -200 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {steers to VSS} 2070 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -460 0 0 {name=MIPH w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -430 220 -400 {lab=h_n}
C {lab_pin.sym} 220 -400 0 0 {name=l25 sig_type=std_logic lab=h_n}
N 180 -460 140 -460 {lab=H}
C {lab_pin.sym} 140 -460 0 0 {name=l26 sig_type=std_logic lab=H}
N 220 -490 220 -520 {lab=VDD}
C {lab_pin.sym} 220 -520 0 0 {name=l27 sig_type=std_logic lab=VDD}
N 220 -460 260 -460 {lab=VDD}
C {lab_pin.sym} 260 -460 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {inverter} 270 -420 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -460 0 0 {name=MINH w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -490 580 -520 {lab=h_n}
C {lab_pin.sym} 580 -520 0 0 {name=l29 sig_type=std_logic lab=h_n}
N 540 -460 500 -460 {lab=H}
C {lab_pin.sym} 500 -460 0 0 {name=l30 sig_type=std_logic lab=H}
N 580 -430 580 -400 {lab=VSS}
C {lab_pin.sym} 580 -400 0 0 {name=l31 sig_type=std_logic lab=VSS}
N 580 -460 620 -460 {lab=VSS}
C {lab_pin.sym} 620 -460 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {inverter} 630 -420 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -460 0 0 {name=MJPH w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 940 -430 940 -400 {lab=h_d}
C {lab_pin.sym} 940 -400 0 0 {name=l33 sig_type=std_logic lab=h_d}
N 900 -460 860 -460 {lab=h_n}
C {lab_pin.sym} 860 -460 0 0 {name=l34 sig_type=std_logic lab=h_n}
N 940 -490 940 -520 {lab=VDD}
C {lab_pin.sym} 940 -520 0 0 {name=l35 sig_type=std_logic lab=VDD}
N 940 -460 980 -460 {lab=VDD}
C {lab_pin.sym} 980 -460 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {second inverter, aligns both edges} 990 -420 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -460 0 0 {name=MJNH w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 -490 1300 -520 {lab=h_d}
C {lab_pin.sym} 1300 -520 0 0 {name=l37 sig_type=std_logic lab=h_d}
N 1260 -460 1220 -460 {lab=h_n}
C {lab_pin.sym} 1220 -460 0 0 {name=l38 sig_type=std_logic lab=h_n}
N 1300 -430 1300 -400 {lab=VSS}
C {lab_pin.sym} 1300 -400 0 0 {name=l39 sig_type=std_logic lab=VSS}
N 1300 -460 1340 -460 {lab=VSS}
C {lab_pin.sym} 1340 -460 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {second inverter} 1350 -420 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -460 0 0 {name=MST0 w=0.5u l=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 1660 -430 1660 -400 {lab=nst0}
C {lab_pin.sym} 1660 -400 0 0 {name=l41 sig_type=std_logic lab=nst0}
N 1620 -460 1580 -460 {lab=VBP}
C {lab_pin.sym} 1580 -460 0 0 {name=l42 sig_type=std_logic lab=VBP}
N 1660 -490 1660 -520 {lab=VDD}
C {lab_pin.sym} 1660 -520 0 0 {name=l43 sig_type=std_logic lab=VDD}
N 1660 -460 1700 -460 {lab=VDD}
C {lab_pin.sym} 1700 -460 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {2 x 0.1 uA} 1710 -420 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -460 0 0 {name=MCT0 w=0.5u l=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 2020 -430 2020 -400 {lab=ndt0}
C {lab_pin.sym} 2020 -400 0 0 {name=l45 sig_type=std_logic lab=ndt0}
N 1980 -460 1940 -460 {lab=VBPC}
C {lab_pin.sym} 1940 -460 0 0 {name=l46 sig_type=std_logic lab=VBPC}
N 2020 -490 2020 -520 {lab=nst0}
C {lab_pin.sym} 2020 -520 0 0 {name=l47 sig_type=std_logic lab=nst0}
N 2020 -460 2060 -460 {lab=VDD}
C {lab_pin.sym} 2060 -460 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {cascode} 2070 -420 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -720 0 0 {name=MOT0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -690 220 -660 {lab=IOUT}
C {lab_pin.sym} 220 -660 0 0 {name=l49 sig_type=std_logic lab=IOUT}
N 180 -720 140 -720 {lab=t0_n}
C {lab_pin.sym} 140 -720 0 0 {name=l50 sig_type=std_logic lab=t0_n}
N 220 -750 220 -780 {lab=ndt0}
C {lab_pin.sym} 220 -780 0 0 {name=l51 sig_type=std_logic lab=ndt0}
N 220 -720 260 -720 {lab=VDD}
C {lab_pin.sym} 260 -720 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {steers to IOUT, small drop} 270 -680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -720 0 0 {name=MDT0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 -690 580 -660 {lab=VSS}
C {lab_pin.sym} 580 -660 0 0 {name=l53 sig_type=std_logic lab=VSS}
N 540 -720 500 -720 {lab=t0_d}
C {lab_pin.sym} 500 -720 0 0 {name=l54 sig_type=std_logic lab=t0_d}
N 580 -750 580 -780 {lab=ndt0}
C {lab_pin.sym} 580 -780 0 0 {name=l55 sig_type=std_logic lab=ndt0}
N 580 -720 620 -720 {lab=VDD}
C {lab_pin.sym} 620 -720 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {steers to VSS} 630 -680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -720 0 0 {name=MIPT0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 940 -690 940 -660 {lab=t0_n}
C {lab_pin.sym} 940 -660 0 0 {name=l57 sig_type=std_logic lab=t0_n}
N 900 -720 860 -720 {lab=T0}
C {lab_pin.sym} 860 -720 0 0 {name=l58 sig_type=std_logic lab=T0}
N 940 -750 940 -780 {lab=VDD}
C {lab_pin.sym} 940 -780 0 0 {name=l59 sig_type=std_logic lab=VDD}
N 940 -720 980 -720 {lab=VDD}
C {lab_pin.sym} 980 -720 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {inverter} 990 -680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -720 0 0 {name=MINT0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 -750 1300 -780 {lab=t0_n}
C {lab_pin.sym} 1300 -780 0 0 {name=l61 sig_type=std_logic lab=t0_n}
N 1260 -720 1220 -720 {lab=T0}
C {lab_pin.sym} 1220 -720 0 0 {name=l62 sig_type=std_logic lab=T0}
N 1300 -690 1300 -660 {lab=VSS}
C {lab_pin.sym} 1300 -660 0 0 {name=l63 sig_type=std_logic lab=VSS}
N 1300 -720 1340 -720 {lab=VSS}
C {lab_pin.sym} 1340 -720 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {inverter} 1350 -680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -720 0 0 {name=MJPT0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1660 -690 1660 -660 {lab=t0_d}
C {lab_pin.sym} 1660 -660 0 0 {name=l65 sig_type=std_logic lab=t0_d}
N 1620 -720 1580 -720 {lab=t0_n}
C {lab_pin.sym} 1580 -720 0 0 {name=l66 sig_type=std_logic lab=t0_n}
N 1660 -750 1660 -780 {lab=VDD}
C {lab_pin.sym} 1660 -780 0 0 {name=l67 sig_type=std_logic lab=VDD}
N 1660 -720 1700 -720 {lab=VDD}
C {lab_pin.sym} 1700 -720 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {second inverter, aligns both edges} 1710 -680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -720 0 0 {name=MJNT0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 -750 2020 -780 {lab=t0_d}
C {lab_pin.sym} 2020 -780 0 0 {name=l69 sig_type=std_logic lab=t0_d}
N 1980 -720 1940 -720 {lab=t0_n}
C {lab_pin.sym} 1940 -720 0 0 {name=l70 sig_type=std_logic lab=t0_n}
N 2020 -690 2020 -660 {lab=VSS}
C {lab_pin.sym} 2020 -660 0 0 {name=l71 sig_type=std_logic lab=VSS}
N 2020 -720 2060 -720 {lab=VSS}
C {lab_pin.sym} 2060 -720 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {second inverter} 2070 -680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -980 0 0 {name=MST1 w=0.5u l=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 220 -950 220 -920 {lab=nst1}
C {lab_pin.sym} 220 -920 0 0 {name=l73 sig_type=std_logic lab=nst1}
N 180 -980 140 -980 {lab=VBP}
C {lab_pin.sym} 140 -980 0 0 {name=l74 sig_type=std_logic lab=VBP}
N 220 -1010 220 -1040 {lab=VDD}
C {lab_pin.sym} 220 -1040 0 0 {name=l75 sig_type=std_logic lab=VDD}
N 220 -980 260 -980 {lab=VDD}
C {lab_pin.sym} 260 -980 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {4 x 0.1 uA} 270 -940 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -980 0 0 {name=MCT1 w=0.5u l=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 580 -950 580 -920 {lab=ndt1}
C {lab_pin.sym} 580 -920 0 0 {name=l77 sig_type=std_logic lab=ndt1}
N 540 -980 500 -980 {lab=VBPC}
C {lab_pin.sym} 500 -980 0 0 {name=l78 sig_type=std_logic lab=VBPC}
N 580 -1010 580 -1040 {lab=nst1}
C {lab_pin.sym} 580 -1040 0 0 {name=l79 sig_type=std_logic lab=nst1}
N 580 -980 620 -980 {lab=VDD}
C {lab_pin.sym} 620 -980 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {cascode} 630 -940 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -980 0 0 {name=MOT1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 940 -950 940 -920 {lab=IOUT}
C {lab_pin.sym} 940 -920 0 0 {name=l81 sig_type=std_logic lab=IOUT}
N 900 -980 860 -980 {lab=t1_n}
C {lab_pin.sym} 860 -980 0 0 {name=l82 sig_type=std_logic lab=t1_n}
N 940 -1010 940 -1040 {lab=ndt1}
C {lab_pin.sym} 940 -1040 0 0 {name=l83 sig_type=std_logic lab=ndt1}
N 940 -980 980 -980 {lab=VDD}
C {lab_pin.sym} 980 -980 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {steers to IOUT, small drop} 990 -940 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -980 0 0 {name=MDT1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1300 -950 1300 -920 {lab=VSS}
C {lab_pin.sym} 1300 -920 0 0 {name=l85 sig_type=std_logic lab=VSS}
N 1260 -980 1220 -980 {lab=t1_d}
C {lab_pin.sym} 1220 -980 0 0 {name=l86 sig_type=std_logic lab=t1_d}
N 1300 -1010 1300 -1040 {lab=ndt1}
C {lab_pin.sym} 1300 -1040 0 0 {name=l87 sig_type=std_logic lab=ndt1}
N 1300 -980 1340 -980 {lab=VDD}
C {lab_pin.sym} 1340 -980 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {steers to VSS} 1350 -940 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -980 0 0 {name=MIPT1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1660 -950 1660 -920 {lab=t1_n}
C {lab_pin.sym} 1660 -920 0 0 {name=l89 sig_type=std_logic lab=t1_n}
N 1620 -980 1580 -980 {lab=T1}
C {lab_pin.sym} 1580 -980 0 0 {name=l90 sig_type=std_logic lab=T1}
N 1660 -1010 1660 -1040 {lab=VDD}
C {lab_pin.sym} 1660 -1040 0 0 {name=l91 sig_type=std_logic lab=VDD}
N 1660 -980 1700 -980 {lab=VDD}
C {lab_pin.sym} 1700 -980 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {inverter} 1710 -940 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -980 0 0 {name=MINT1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 -1010 2020 -1040 {lab=t1_n}
C {lab_pin.sym} 2020 -1040 0 0 {name=l93 sig_type=std_logic lab=t1_n}
N 1980 -980 1940 -980 {lab=T1}
C {lab_pin.sym} 1940 -980 0 0 {name=l94 sig_type=std_logic lab=T1}
N 2020 -950 2020 -920 {lab=VSS}
C {lab_pin.sym} 2020 -920 0 0 {name=l95 sig_type=std_logic lab=VSS}
N 2020 -980 2060 -980 {lab=VSS}
C {lab_pin.sym} 2060 -980 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {inverter} 2070 -940 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1240 0 0 {name=MJPT1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -1210 220 -1180 {lab=t1_d}
C {lab_pin.sym} 220 -1180 0 0 {name=l97 sig_type=std_logic lab=t1_d}
N 180 -1240 140 -1240 {lab=t1_n}
C {lab_pin.sym} 140 -1240 0 0 {name=l98 sig_type=std_logic lab=t1_n}
N 220 -1270 220 -1300 {lab=VDD}
C {lab_pin.sym} 220 -1300 0 0 {name=l99 sig_type=std_logic lab=VDD}
N 220 -1240 260 -1240 {lab=VDD}
C {lab_pin.sym} 260 -1240 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {second inverter, aligns both edges} 270 -1200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1240 0 0 {name=MJNT1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -1270 580 -1300 {lab=t1_d}
C {lab_pin.sym} 580 -1300 0 0 {name=l101 sig_type=std_logic lab=t1_d}
N 540 -1240 500 -1240 {lab=t1_n}
C {lab_pin.sym} 500 -1240 0 0 {name=l102 sig_type=std_logic lab=t1_n}
N 580 -1210 580 -1180 {lab=VSS}
C {lab_pin.sym} 580 -1180 0 0 {name=l103 sig_type=std_logic lab=VSS}
N 580 -1240 620 -1240 {lab=VSS}
C {lab_pin.sym} 620 -1240 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {second inverter} 630 -1200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -1240 0 0 {name=MST2 w=0.5u l=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
N 940 -1210 940 -1180 {lab=nst2}
C {lab_pin.sym} 940 -1180 0 0 {name=l105 sig_type=std_logic lab=nst2}
N 900 -1240 860 -1240 {lab=VBP}
C {lab_pin.sym} 860 -1240 0 0 {name=l106 sig_type=std_logic lab=VBP}
N 940 -1270 940 -1300 {lab=VDD}
C {lab_pin.sym} 940 -1300 0 0 {name=l107 sig_type=std_logic lab=VDD}
N 940 -1240 980 -1240 {lab=VDD}
C {lab_pin.sym} 980 -1240 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {8 x 0.1 uA} 990 -1200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -1240 0 0 {name=MCT2 w=0.5u l=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
N 1300 -1210 1300 -1180 {lab=ndt2}
C {lab_pin.sym} 1300 -1180 0 0 {name=l109 sig_type=std_logic lab=ndt2}
N 1260 -1240 1220 -1240 {lab=VBPC}
C {lab_pin.sym} 1220 -1240 0 0 {name=l110 sig_type=std_logic lab=VBPC}
N 1300 -1270 1300 -1300 {lab=nst2}
C {lab_pin.sym} 1300 -1300 0 0 {name=l111 sig_type=std_logic lab=nst2}
N 1300 -1240 1340 -1240 {lab=VDD}
C {lab_pin.sym} 1340 -1240 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {cascode} 1350 -1200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -1240 0 0 {name=MOT2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1660 -1210 1660 -1180 {lab=IOUT}
C {lab_pin.sym} 1660 -1180 0 0 {name=l113 sig_type=std_logic lab=IOUT}
N 1620 -1240 1580 -1240 {lab=t2_n}
C {lab_pin.sym} 1580 -1240 0 0 {name=l114 sig_type=std_logic lab=t2_n}
N 1660 -1270 1660 -1300 {lab=ndt2}
C {lab_pin.sym} 1660 -1300 0 0 {name=l115 sig_type=std_logic lab=ndt2}
N 1660 -1240 1700 -1240 {lab=VDD}
C {lab_pin.sym} 1700 -1240 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {steers to IOUT, small drop} 1710 -1200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1240 0 0 {name=MDT2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2020 -1210 2020 -1180 {lab=VSS}
C {lab_pin.sym} 2020 -1180 0 0 {name=l117 sig_type=std_logic lab=VSS}
N 1980 -1240 1940 -1240 {lab=t2_d}
C {lab_pin.sym} 1940 -1240 0 0 {name=l118 sig_type=std_logic lab=t2_d}
N 2020 -1270 2020 -1300 {lab=ndt2}
C {lab_pin.sym} 2020 -1300 0 0 {name=l119 sig_type=std_logic lab=ndt2}
N 2020 -1240 2060 -1240 {lab=VDD}
C {lab_pin.sym} 2060 -1240 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {steers to VSS} 2070 -1200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1500 0 0 {name=MIPT2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -1470 220 -1440 {lab=t2_n}
C {lab_pin.sym} 220 -1440 0 0 {name=l121 sig_type=std_logic lab=t2_n}
N 180 -1500 140 -1500 {lab=T2}
C {lab_pin.sym} 140 -1500 0 0 {name=l122 sig_type=std_logic lab=T2}
N 220 -1530 220 -1560 {lab=VDD}
C {lab_pin.sym} 220 -1560 0 0 {name=l123 sig_type=std_logic lab=VDD}
N 220 -1500 260 -1500 {lab=VDD}
C {lab_pin.sym} 260 -1500 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {inverter} 270 -1460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1500 0 0 {name=MINT2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -1530 580 -1560 {lab=t2_n}
C {lab_pin.sym} 580 -1560 0 0 {name=l125 sig_type=std_logic lab=t2_n}
N 540 -1500 500 -1500 {lab=T2}
C {lab_pin.sym} 500 -1500 0 0 {name=l126 sig_type=std_logic lab=T2}
N 580 -1470 580 -1440 {lab=VSS}
C {lab_pin.sym} 580 -1440 0 0 {name=l127 sig_type=std_logic lab=VSS}
N 580 -1500 620 -1500 {lab=VSS}
C {lab_pin.sym} 620 -1500 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {inverter} 630 -1460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -1500 0 0 {name=MJPT2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 940 -1470 940 -1440 {lab=t2_d}
C {lab_pin.sym} 940 -1440 0 0 {name=l129 sig_type=std_logic lab=t2_d}
N 900 -1500 860 -1500 {lab=t2_n}
C {lab_pin.sym} 860 -1500 0 0 {name=l130 sig_type=std_logic lab=t2_n}
N 940 -1530 940 -1560 {lab=VDD}
C {lab_pin.sym} 940 -1560 0 0 {name=l131 sig_type=std_logic lab=VDD}
N 940 -1500 980 -1500 {lab=VDD}
C {lab_pin.sym} 980 -1500 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {second inverter, aligns both edges} 990 -1460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -1500 0 0 {name=MJNT2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 -1530 1300 -1560 {lab=t2_d}
C {lab_pin.sym} 1300 -1560 0 0 {name=l133 sig_type=std_logic lab=t2_d}
N 1260 -1500 1220 -1500 {lab=t2_n}
C {lab_pin.sym} 1220 -1500 0 0 {name=l134 sig_type=std_logic lab=t2_n}
N 1300 -1470 1300 -1440 {lab=VSS}
C {lab_pin.sym} 1300 -1440 0 0 {name=l135 sig_type=std_logic lab=VSS}
N 1300 -1500 1340 -1500 {lab=VSS}
C {lab_pin.sym} 1340 -1500 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {second inverter} 1350 -1460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -1500 0 0 {name=MST3 w=0.5u l=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
N 1660 -1470 1660 -1440 {lab=nst3}
C {lab_pin.sym} 1660 -1440 0 0 {name=l137 sig_type=std_logic lab=nst3}
N 1620 -1500 1580 -1500 {lab=VBP}
C {lab_pin.sym} 1580 -1500 0 0 {name=l138 sig_type=std_logic lab=VBP}
N 1660 -1530 1660 -1560 {lab=VDD}
C {lab_pin.sym} 1660 -1560 0 0 {name=l139 sig_type=std_logic lab=VDD}
N 1660 -1500 1700 -1500 {lab=VDD}
C {lab_pin.sym} 1700 -1500 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {16 x 0.1 uA} 1710 -1460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1500 0 0 {name=MCT3 w=0.5u l=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
N 2020 -1470 2020 -1440 {lab=ndt3}
C {lab_pin.sym} 2020 -1440 0 0 {name=l141 sig_type=std_logic lab=ndt3}
N 1980 -1500 1940 -1500 {lab=VBPC}
C {lab_pin.sym} 1940 -1500 0 0 {name=l142 sig_type=std_logic lab=VBPC}
N 2020 -1530 2020 -1560 {lab=nst3}
C {lab_pin.sym} 2020 -1560 0 0 {name=l143 sig_type=std_logic lab=nst3}
N 2020 -1500 2060 -1500 {lab=VDD}
C {lab_pin.sym} 2060 -1500 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {cascode} 2070 -1460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1760 0 0 {name=MOT3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -1730 220 -1700 {lab=IOUT}
C {lab_pin.sym} 220 -1700 0 0 {name=l145 sig_type=std_logic lab=IOUT}
N 180 -1760 140 -1760 {lab=t3_n}
C {lab_pin.sym} 140 -1760 0 0 {name=l146 sig_type=std_logic lab=t3_n}
N 220 -1790 220 -1820 {lab=ndt3}
C {lab_pin.sym} 220 -1820 0 0 {name=l147 sig_type=std_logic lab=ndt3}
N 220 -1760 260 -1760 {lab=VDD}
C {lab_pin.sym} 260 -1760 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {steers to IOUT, small drop} 270 -1720 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1760 0 0 {name=MDT3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 -1730 580 -1700 {lab=VSS}
C {lab_pin.sym} 580 -1700 0 0 {name=l149 sig_type=std_logic lab=VSS}
N 540 -1760 500 -1760 {lab=t3_d}
C {lab_pin.sym} 500 -1760 0 0 {name=l150 sig_type=std_logic lab=t3_d}
N 580 -1790 580 -1820 {lab=ndt3}
C {lab_pin.sym} 580 -1820 0 0 {name=l151 sig_type=std_logic lab=ndt3}
N 580 -1760 620 -1760 {lab=VDD}
C {lab_pin.sym} 620 -1760 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {steers to VSS} 630 -1720 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -1760 0 0 {name=MIPT3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 940 -1730 940 -1700 {lab=t3_n}
C {lab_pin.sym} 940 -1700 0 0 {name=l153 sig_type=std_logic lab=t3_n}
N 900 -1760 860 -1760 {lab=T3}
C {lab_pin.sym} 860 -1760 0 0 {name=l154 sig_type=std_logic lab=T3}
N 940 -1790 940 -1820 {lab=VDD}
C {lab_pin.sym} 940 -1820 0 0 {name=l155 sig_type=std_logic lab=VDD}
N 940 -1760 980 -1760 {lab=VDD}
C {lab_pin.sym} 980 -1760 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {inverter} 990 -1720 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -1760 0 0 {name=MINT3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 -1790 1300 -1820 {lab=t3_n}
C {lab_pin.sym} 1300 -1820 0 0 {name=l157 sig_type=std_logic lab=t3_n}
N 1260 -1760 1220 -1760 {lab=T3}
C {lab_pin.sym} 1220 -1760 0 0 {name=l158 sig_type=std_logic lab=T3}
N 1300 -1730 1300 -1700 {lab=VSS}
C {lab_pin.sym} 1300 -1700 0 0 {name=l159 sig_type=std_logic lab=VSS}
N 1300 -1760 1340 -1760 {lab=VSS}
C {lab_pin.sym} 1340 -1760 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {inverter} 1350 -1720 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -1760 0 0 {name=MJPT3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1660 -1730 1660 -1700 {lab=t3_d}
C {lab_pin.sym} 1660 -1700 0 0 {name=l161 sig_type=std_logic lab=t3_d}
N 1620 -1760 1580 -1760 {lab=t3_n}
C {lab_pin.sym} 1580 -1760 0 0 {name=l162 sig_type=std_logic lab=t3_n}
N 1660 -1790 1660 -1820 {lab=VDD}
C {lab_pin.sym} 1660 -1820 0 0 {name=l163 sig_type=std_logic lab=VDD}
N 1660 -1760 1700 -1760 {lab=VDD}
C {lab_pin.sym} 1700 -1760 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {second inverter, aligns both edges} 1710 -1720 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -1760 0 0 {name=MJNT3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 -1790 2020 -1820 {lab=t3_d}
C {lab_pin.sym} 2020 -1820 0 0 {name=l165 sig_type=std_logic lab=t3_d}
N 1980 -1760 1940 -1760 {lab=t3_n}
C {lab_pin.sym} 1940 -1760 0 0 {name=l166 sig_type=std_logic lab=t3_n}
N 2020 -1730 2020 -1700 {lab=VSS}
C {lab_pin.sym} 2020 -1700 0 0 {name=l167 sig_type=std_logic lab=VSS}
N 2020 -1760 2060 -1760 {lab=VSS}
C {lab_pin.sym} 2060 -1760 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {second inverter} 2070 -1720 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -2020 0 0 {name=MST4 w=0.5u l=0.5u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
N 220 -1990 220 -1960 {lab=nst4}
C {lab_pin.sym} 220 -1960 0 0 {name=l169 sig_type=std_logic lab=nst4}
N 180 -2020 140 -2020 {lab=VBP}
C {lab_pin.sym} 140 -2020 0 0 {name=l170 sig_type=std_logic lab=VBP}
N 220 -2050 220 -2080 {lab=VDD}
C {lab_pin.sym} 220 -2080 0 0 {name=l171 sig_type=std_logic lab=VDD}
N 220 -2020 260 -2020 {lab=VDD}
C {lab_pin.sym} 260 -2020 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {32 x 0.1 uA} 270 -1980 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -2020 0 0 {name=MCT4 w=0.5u l=0.5u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
N 580 -1990 580 -1960 {lab=ndt4}
C {lab_pin.sym} 580 -1960 0 0 {name=l173 sig_type=std_logic lab=ndt4}
N 540 -2020 500 -2020 {lab=VBPC}
C {lab_pin.sym} 500 -2020 0 0 {name=l174 sig_type=std_logic lab=VBPC}
N 580 -2050 580 -2080 {lab=nst4}
C {lab_pin.sym} 580 -2080 0 0 {name=l175 sig_type=std_logic lab=nst4}
N 580 -2020 620 -2020 {lab=VDD}
C {lab_pin.sym} 620 -2020 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {cascode} 630 -1980 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -2020 0 0 {name=MOT4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 940 -1990 940 -1960 {lab=IOUT}
C {lab_pin.sym} 940 -1960 0 0 {name=l177 sig_type=std_logic lab=IOUT}
N 900 -2020 860 -2020 {lab=t4_n}
C {lab_pin.sym} 860 -2020 0 0 {name=l178 sig_type=std_logic lab=t4_n}
N 940 -2050 940 -2080 {lab=ndt4}
C {lab_pin.sym} 940 -2080 0 0 {name=l179 sig_type=std_logic lab=ndt4}
N 940 -2020 980 -2020 {lab=VDD}
C {lab_pin.sym} 980 -2020 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {steers to IOUT, small drop} 990 -1980 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -2020 0 0 {name=MDT4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1300 -1990 1300 -1960 {lab=VSS}
C {lab_pin.sym} 1300 -1960 0 0 {name=l181 sig_type=std_logic lab=VSS}
N 1260 -2020 1220 -2020 {lab=t4_d}
C {lab_pin.sym} 1220 -2020 0 0 {name=l182 sig_type=std_logic lab=t4_d}
N 1300 -2050 1300 -2080 {lab=ndt4}
C {lab_pin.sym} 1300 -2080 0 0 {name=l183 sig_type=std_logic lab=ndt4}
N 1300 -2020 1340 -2020 {lab=VDD}
C {lab_pin.sym} 1340 -2020 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {steers to VSS} 1350 -1980 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -2020 0 0 {name=MIPT4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1660 -1990 1660 -1960 {lab=t4_n}
C {lab_pin.sym} 1660 -1960 0 0 {name=l185 sig_type=std_logic lab=t4_n}
N 1620 -2020 1580 -2020 {lab=T4}
C {lab_pin.sym} 1580 -2020 0 0 {name=l186 sig_type=std_logic lab=T4}
N 1660 -2050 1660 -2080 {lab=VDD}
C {lab_pin.sym} 1660 -2080 0 0 {name=l187 sig_type=std_logic lab=VDD}
N 1660 -2020 1700 -2020 {lab=VDD}
C {lab_pin.sym} 1700 -2020 0 0 {name=l188 sig_type=std_logic lab=VDD}
T {inverter} 1710 -1980 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -2020 0 0 {name=MINT4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 -2050 2020 -2080 {lab=t4_n}
C {lab_pin.sym} 2020 -2080 0 0 {name=l189 sig_type=std_logic lab=t4_n}
N 1980 -2020 1940 -2020 {lab=T4}
C {lab_pin.sym} 1940 -2020 0 0 {name=l190 sig_type=std_logic lab=T4}
N 2020 -1990 2020 -1960 {lab=VSS}
C {lab_pin.sym} 2020 -1960 0 0 {name=l191 sig_type=std_logic lab=VSS}
N 2020 -2020 2060 -2020 {lab=VSS}
C {lab_pin.sym} 2060 -2020 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {inverter} 2070 -1980 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -2280 0 0 {name=MJPT4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -2250 220 -2220 {lab=t4_d}
C {lab_pin.sym} 220 -2220 0 0 {name=l193 sig_type=std_logic lab=t4_d}
N 180 -2280 140 -2280 {lab=t4_n}
C {lab_pin.sym} 140 -2280 0 0 {name=l194 sig_type=std_logic lab=t4_n}
N 220 -2310 220 -2340 {lab=VDD}
C {lab_pin.sym} 220 -2340 0 0 {name=l195 sig_type=std_logic lab=VDD}
N 220 -2280 260 -2280 {lab=VDD}
C {lab_pin.sym} 260 -2280 0 0 {name=l196 sig_type=std_logic lab=VDD}
T {second inverter, aligns both edges} 270 -2240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -2280 0 0 {name=MJNT4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -2310 580 -2340 {lab=t4_d}
C {lab_pin.sym} 580 -2340 0 0 {name=l197 sig_type=std_logic lab=t4_d}
N 540 -2280 500 -2280 {lab=t4_n}
C {lab_pin.sym} 500 -2280 0 0 {name=l198 sig_type=std_logic lab=t4_n}
N 580 -2250 580 -2220 {lab=VSS}
C {lab_pin.sym} 580 -2220 0 0 {name=l199 sig_type=std_logic lab=VSS}
N 580 -2280 620 -2280 {lab=VSS}
C {lab_pin.sym} 620 -2280 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {second inverter} 630 -2240 0 0 0.2 0.2 {layer=8}
