v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=CLK}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=SWAP}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=INP}
C {ipin.sym} -400 -560 0 0 {name=p7 lab=INN}
C {opin.sym} -400 -520 0 0 {name=p8 lab=OUT}
T {StrongARM latch} -60 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.5u
w=96u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=DP}
C {lab_pin.sym} 20 -50 3 0 {name=l1 sig_type=std_logic lab=DP}
N 20 30 20 50 {lab=TS}
C {lab_pin.sym} 20 50 1 0 {name=l2 sig_type=std_logic lab=TS}
N -20 0 -40 0 {lab=GP}
C {lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=GP}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {WL 48 um2, 0.56 mV sigma each} 45 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M2
l=0.5u
w=96u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 -30 380 -50 {lab=DN}
C {lab_pin.sym} 380 -50 3 0 {name=l5 sig_type=std_logic lab=DN}
N 380 30 380 50 {lab=TS}
C {lab_pin.sym} 380 50 1 0 {name=l6 sig_type=std_logic lab=TS}
N 340 0 320 0 {lab=GN}
C {lab_pin.sym} 320 0 0 0 {name=l7 sig_type=std_logic lab=GN}
N 380 0 400 0 {lab=VSS}
C {lab_pin.sym} 400 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {WL 48 um2, 0.56 mV sigma each} 405 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M0
l=1u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 -30 740 -50 {lab=TS}
C {lab_pin.sym} 740 -50 3 0 {name=l9 sig_type=std_logic lab=TS}
N 740 30 740 50 {lab=VSS}
C {lab_pin.sym} 740 50 1 0 {name=l10 sig_type=std_logic lab=VSS}
N 700 0 680 0 {lab=EVALT}
C {lab_pin.sym} 680 0 0 0 {name=l11 sig_type=std_logic lab=EVALT}
N 740 0 760 0 {lab=VSS}
C {lab_pin.sym} 760 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {L 1 um limits current at ff} 765 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M3
l=0.5u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1100 -30 1100 -50 {lab=QP}
C {lab_pin.sym} 1100 -50 3 0 {name=l13 sig_type=std_logic lab=QP}
N 1100 30 1100 50 {lab=DP}
C {lab_pin.sym} 1100 50 1 0 {name=l14 sig_type=std_logic lab=DP}
N 1060 0 1040 0 {lab=QN}
C {lab_pin.sym} 1040 0 0 0 {name=l15 sig_type=std_logic lab=QN}
N 1100 0 1120 0 {lab=VSS}
C {lab_pin.sym} 1120 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {WL 16 um2, divided by integration gain} 1125 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M4
l=0.5u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1460 -30 1460 -50 {lab=QN}
C {lab_pin.sym} 1460 -50 3 0 {name=l17 sig_type=std_logic lab=QN}
N 1460 30 1460 50 {lab=DN}
C {lab_pin.sym} 1460 50 1 0 {name=l18 sig_type=std_logic lab=DN}
N 1420 0 1400 0 {lab=QP}
C {lab_pin.sym} 1400 0 0 0 {name=l19 sig_type=std_logic lab=QP}
N 1460 0 1480 0 {lab=VSS}
C {lab_pin.sym} 1480 0 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {WL 16 um2, divided by integration gain} 1485 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M5
l=0.4u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1820 -30 1820 -50 {lab=VDD}
C {lab_pin.sym} 1820 -50 3 0 {name=l21 sig_type=std_logic lab=VDD}
N 1820 30 1820 50 {lab=QP}
C {lab_pin.sym} 1820 50 1 0 {name=l22 sig_type=std_logic lab=QP}
N 1780 0 1760 0 {lab=QN}
C {lab_pin.sym} 1760 0 0 0 {name=l23 sig_type=std_logic lab=QN}
N 1820 0 1840 0 {lab=VDD}
C {lab_pin.sym} 1840 0 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {L 0.4 um for length mismatch} 1845 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=M6
l=0.4u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2180 -30 2180 -50 {lab=VDD}
C {lab_pin.sym} 2180 -50 3 0 {name=l25 sig_type=std_logic lab=VDD}
N 2180 30 2180 50 {lab=QN}
C {lab_pin.sym} 2180 50 1 0 {name=l26 sig_type=std_logic lab=QN}
N 2140 0 2120 0 {lab=QP}
C {lab_pin.sym} 2120 0 0 0 {name=l27 sig_type=std_logic lab=QP}
N 2180 0 2200 0 {lab=VDD}
C {lab_pin.sym} 2200 0 2 0 {name=l28 sig_type=std_logic lab=VDD}
T {L 0.4 um for length mismatch} 2205 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=M7
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2540 -30 2540 -50 {lab=VDD}
C {lab_pin.sym} 2540 -50 3 0 {name=l29 sig_type=std_logic lab=VDD}
N 2540 30 2540 50 {lab=QP}
C {lab_pin.sym} 2540 50 1 0 {name=l30 sig_type=std_logic lab=QP}
N 2500 0 2480 0 {lab=EVAL}
C {lab_pin.sym} 2480 0 0 0 {name=l31 sig_type=std_logic lab=EVAL}
N 2540 0 2560 0 {lab=VDD}
C {lab_pin.sym} 2560 0 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {L 0.3 um for length mismatch} 2565 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M8
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 170 20 150 {lab=VDD}
C {lab_pin.sym} 20 150 3 0 {name=l33 sig_type=std_logic lab=VDD}
N 20 230 20 250 {lab=QN}
C {lab_pin.sym} 20 250 1 0 {name=l34 sig_type=std_logic lab=QN}
N -20 200 -40 200 {lab=EVAL}
C {lab_pin.sym} -40 200 0 0 {name=l35 sig_type=std_logic lab=EVAL}
N 20 200 40 200 {lab=VDD}
C {lab_pin.sym} 40 200 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {L 0.3 um for length mismatch} 45 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 200 0 0 {name=M9
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 380 170 380 150 {lab=VDD}
C {lab_pin.sym} 380 150 3 0 {name=l37 sig_type=std_logic lab=VDD}
N 380 230 380 250 {lab=DP}
C {lab_pin.sym} 380 250 1 0 {name=l38 sig_type=std_logic lab=DP}
N 340 200 320 200 {lab=EVAL}
C {lab_pin.sym} 320 200 0 0 {name=l39 sig_type=std_logic lab=EVAL}
N 380 200 400 200 {lab=VDD}
C {lab_pin.sym} 400 200 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {L 0.3 um for length mismatch} 405 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=M10
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 740 170 740 150 {lab=VDD}
C {lab_pin.sym} 740 150 3 0 {name=l41 sig_type=std_logic lab=VDD}
N 740 230 740 250 {lab=DN}
C {lab_pin.sym} 740 250 1 0 {name=l42 sig_type=std_logic lab=DN}
N 700 200 680 200 {lab=EVAL}
C {lab_pin.sym} 680 200 0 0 {name=l43 sig_type=std_logic lab=EVAL}
N 740 200 760 200 {lab=VDD}
C {lab_pin.sym} 760 200 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {L 0.3 um for length mismatch} 765 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 200 0 0 {name=C1
model=cap_cmim
w=5.5u
l=5.5u
m=1
spiceprefix=X}
N 1080 170 1080 150 {lab=DP}
C {lab_pin.sym} 1080 150 3 0 {name=l45 sig_type=std_logic lab=DP}
N 1080 230 1080 250 {lab=VSS}
C {lab_pin.sym} 1080 250 1 0 {name=l46 sig_type=std_logic lab=VSS}
T {46 fF sets integration time and noise} 1125 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 200 0 0 {name=C2
model=cap_cmim
w=5.5u
l=5.5u
m=1
spiceprefix=X}
N 1440 170 1440 150 {lab=DN}
C {lab_pin.sym} 1440 150 3 0 {name=l47 sig_type=std_logic lab=DN}
N 1440 230 1440 250 {lab=VSS}
C {lab_pin.sym} 1440 250 1 0 {name=l48 sig_type=std_logic lab=VSS}
T {46 fF sets integration time and noise} 1485 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=C3
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X}
N 1800 170 1800 150 {lab=GP}
C {lab_pin.sym} 1800 150 3 0 {name=l49 sig_type=std_logic lab=GP}
N 1800 230 1800 250 {lab=VSS}
C {lab_pin.sym} 1800 250 1 0 {name=l50 sig_type=std_logic lab=VSS}
T {216 fF keeps the tail from pulling the gates down} 1845 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 200 0 0 {name=C4
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X}
N 2160 170 2160 150 {lab=GN}
C {lab_pin.sym} 2160 150 3 0 {name=l51 sig_type=std_logic lab=GN}
N 2160 230 2160 250 {lab=VSS}
C {lab_pin.sym} 2160 250 1 0 {name=l52 sig_type=std_logic lab=VSS}
T {216 fF keeps the tail from pulling the gates down} 2205 245 0 0 0.2 0.2 {}
T {Input swap switches, closed while EN is high and CLK low} -60 490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MS1N
l=0.26u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 570 20 550 {lab=GP}
C {lab_pin.sym} 20 550 3 0 {name=l53 sig_type=std_logic lab=GP}
N 20 630 20 650 {lab=INP}
C {lab_pin.sym} 20 650 1 0 {name=l54 sig_type=std_logic lab=INP}
N -20 600 -40 600 {lab=ST}
C {lab_pin.sym} -40 600 0 0 {name=l55 sig_type=std_logic lab=ST}
N 20 600 40 600 {lab=VSS}
C {lab_pin.sym} 40 600 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {helps the PMOS at low common mode} 45 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 600 0 0 {name=MS1P
l=0.26u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 380 570 380 550 {lab=INP}
C {lab_pin.sym} 380 550 3 0 {name=l57 sig_type=std_logic lab=INP}
N 380 630 380 650 {lab=GP}
C {lab_pin.sym} 380 650 1 0 {name=l58 sig_type=std_logic lab=GP}
N 340 600 320 600 {lab=STB}
C {lab_pin.sym} 320 600 0 0 {name=l59 sig_type=std_logic lab=STB}
N 380 600 400 600 {lab=VDD}
C {lab_pin.sym} 400 600 2 0 {name=l60 sig_type=std_logic lab=VDD}
T {low R, gates track within a cycle} 405 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MS2N
l=0.26u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 570 740 550 {lab=GN}
C {lab_pin.sym} 740 550 3 0 {name=l61 sig_type=std_logic lab=GN}
N 740 630 740 650 {lab=INN}
C {lab_pin.sym} 740 650 1 0 {name=l62 sig_type=std_logic lab=INN}
N 700 600 680 600 {lab=ST}
C {lab_pin.sym} 680 600 0 0 {name=l63 sig_type=std_logic lab=ST}
N 740 600 760 600 {lab=VSS}
C {lab_pin.sym} 760 600 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {helps the PMOS at low common mode} 765 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 600 0 0 {name=MS2P
l=0.26u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1100 570 1100 550 {lab=INN}
C {lab_pin.sym} 1100 550 3 0 {name=l65 sig_type=std_logic lab=INN}
N 1100 630 1100 650 {lab=GN}
C {lab_pin.sym} 1100 650 1 0 {name=l66 sig_type=std_logic lab=GN}
N 1060 600 1040 600 {lab=STB}
C {lab_pin.sym} 1040 600 0 0 {name=l67 sig_type=std_logic lab=STB}
N 1100 600 1120 600 {lab=VDD}
C {lab_pin.sym} 1120 600 2 0 {name=l68 sig_type=std_logic lab=VDD}
T {low R, gates track within a cycle} 1125 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=MS3N
l=0.26u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1460 570 1460 550 {lab=GN}
C {lab_pin.sym} 1460 550 3 0 {name=l69 sig_type=std_logic lab=GN}
N 1460 630 1460 650 {lab=INP}
C {lab_pin.sym} 1460 650 1 0 {name=l70 sig_type=std_logic lab=INP}
N 1420 600 1400 600 {lab=CR}
C {lab_pin.sym} 1400 600 0 0 {name=l71 sig_type=std_logic lab=CR}
N 1460 600 1480 600 {lab=VSS}
C {lab_pin.sym} 1480 600 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {helps the PMOS at low common mode} 1485 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MS3P
l=0.26u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1820 570 1820 550 {lab=INP}
C {lab_pin.sym} 1820 550 3 0 {name=l73 sig_type=std_logic lab=INP}
N 1820 630 1820 650 {lab=GN}
C {lab_pin.sym} 1820 650 1 0 {name=l74 sig_type=std_logic lab=GN}
N 1780 600 1760 600 {lab=CRB}
C {lab_pin.sym} 1760 600 0 0 {name=l75 sig_type=std_logic lab=CRB}
N 1820 600 1840 600 {lab=VDD}
C {lab_pin.sym} 1840 600 2 0 {name=l76 sig_type=std_logic lab=VDD}
T {low R, gates track within a cycle} 1845 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 600 0 0 {name=MS4N
l=0.26u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2180 570 2180 550 {lab=GP}
C {lab_pin.sym} 2180 550 3 0 {name=l77 sig_type=std_logic lab=GP}
N 2180 630 2180 650 {lab=INN}
C {lab_pin.sym} 2180 650 1 0 {name=l78 sig_type=std_logic lab=INN}
N 2140 600 2120 600 {lab=CR}
C {lab_pin.sym} 2120 600 0 0 {name=l79 sig_type=std_logic lab=CR}
N 2180 600 2200 600 {lab=VSS}
C {lab_pin.sym} 2200 600 2 0 {name=l80 sig_type=std_logic lab=VSS}
T {helps the PMOS at low common mode} 2205 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 600 0 0 {name=MS4P
l=0.26u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2540 570 2540 550 {lab=INN}
C {lab_pin.sym} 2540 550 3 0 {name=l81 sig_type=std_logic lab=INN}
N 2540 630 2540 650 {lab=GP}
C {lab_pin.sym} 2540 650 1 0 {name=l82 sig_type=std_logic lab=GP}
N 2500 600 2480 600 {lab=CRB}
C {lab_pin.sym} 2480 600 0 0 {name=l83 sig_type=std_logic lab=CRB}
N 2540 600 2560 600 {lab=VDD}
C {lab_pin.sym} 2560 600 2 0 {name=l84 sig_type=std_logic lab=VDD}
T {low R, gates track within a cycle} 2565 645 0 0 0.2 0.2 {}
T {Gate clamps, on while EN is low} -60 890 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MCLP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 970 20 950 {lab=GP}
C {lab_pin.sym} 20 950 3 0 {name=l85 sig_type=std_logic lab=GP}
N 20 1030 20 1050 {lab=VSS}
C {lab_pin.sym} 20 1050 1 0 {name=l86 sig_type=std_logic lab=VSS}
N -20 1000 -40 1000 {lab=ENB}
C {lab_pin.sym} -40 1000 0 0 {name=l87 sig_type=std_logic lab=ENB}
N 20 1000 40 1000 {lab=VSS}
C {lab_pin.sym} 40 1000 2 0 {name=l88 sig_type=std_logic lab=VSS}
T {pair off at rest, never floating} 45 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1000 0 0 {name=MCLN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 970 380 950 {lab=GN}
C {lab_pin.sym} 380 950 3 0 {name=l89 sig_type=std_logic lab=GN}
N 380 1030 380 1050 {lab=VSS}
C {lab_pin.sym} 380 1050 1 0 {name=l90 sig_type=std_logic lab=VSS}
N 340 1000 320 1000 {lab=ENB}
C {lab_pin.sym} 320 1000 0 0 {name=l91 sig_type=std_logic lab=ENB}
N 380 1000 400 1000 {lab=VSS}
C {lab_pin.sym} 400 1000 2 0 {name=l92 sig_type=std_logic lab=VSS}
T {pair off at rest, never floating} 405 1045 0 0 0.2 0.2 {}
T {Switch and evaluation clock logic} -60 1290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNENB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 1370 20 1350 {lab=ENB}
C {lab_pin.sym} 20 1350 3 0 {name=l93 sig_type=std_logic lab=ENB}
N 20 1430 20 1450 {lab=VSS}
C {lab_pin.sym} 20 1450 1 0 {name=l94 sig_type=std_logic lab=VSS}
N -20 1400 -40 1400 {lab=EN}
C {lab_pin.sym} -40 1400 0 0 {name=l95 sig_type=std_logic lab=EN}
N 20 1400 40 1400 {lab=VSS}
C {lab_pin.sym} 40 1400 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {minimum logic inverter} 45 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1400 0 0 {name=MPENB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 380 1370 380 1350 {lab=VDD}
C {lab_pin.sym} 380 1350 3 0 {name=l97 sig_type=std_logic lab=VDD}
N 380 1430 380 1450 {lab=ENB}
C {lab_pin.sym} 380 1450 1 0 {name=l98 sig_type=std_logic lab=ENB}
N 340 1400 320 1400 {lab=EN}
C {lab_pin.sym} 320 1400 0 0 {name=l99 sig_type=std_logic lab=EN}
N 380 1400 400 1400 {lab=VDD}
C {lab_pin.sym} 400 1400 2 0 {name=l100 sig_type=std_logic lab=VDD}
T {minimum logic inverter} 405 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1400 0 0 {name=MNSW
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 1370 740 1350 {lab=SWAPB}
C {lab_pin.sym} 740 1350 3 0 {name=l101 sig_type=std_logic lab=SWAPB}
N 740 1430 740 1450 {lab=VSS}
C {lab_pin.sym} 740 1450 1 0 {name=l102 sig_type=std_logic lab=VSS}
N 700 1400 680 1400 {lab=SWAP}
C {lab_pin.sym} 680 1400 0 0 {name=l103 sig_type=std_logic lab=SWAP}
N 740 1400 760 1400 {lab=VSS}
C {lab_pin.sym} 760 1400 2 0 {name=l104 sig_type=std_logic lab=VSS}
T {minimum logic inverter} 765 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1400 0 0 {name=MPSW
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1100 1370 1100 1350 {lab=VDD}
C {lab_pin.sym} 1100 1350 3 0 {name=l105 sig_type=std_logic lab=VDD}
N 1100 1430 1100 1450 {lab=SWAPB}
C {lab_pin.sym} 1100 1450 1 0 {name=l106 sig_type=std_logic lab=SWAPB}
N 1060 1400 1040 1400 {lab=SWAP}
C {lab_pin.sym} 1040 1400 0 0 {name=l107 sig_type=std_logic lab=SWAP}
N 1100 1400 1120 1400 {lab=VDD}
C {lab_pin.sym} 1120 1400 2 0 {name=l108 sig_type=std_logic lab=VDD}
T {minimum logic inverter} 1125 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1400 0 0 {name=MND1
l=0.25u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1460 1370 1460 1350 {lab=CD1}
C {lab_pin.sym} 1460 1350 3 0 {name=l109 sig_type=std_logic lab=CD1}
N 1460 1430 1460 1450 {lab=VSS}
C {lab_pin.sym} 1460 1450 1 0 {name=l110 sig_type=std_logic lab=VSS}
N 1420 1400 1400 1400 {lab=CLK}
C {lab_pin.sym} 1400 1400 0 0 {name=l111 sig_type=std_logic lab=CLK}
N 1460 1400 1480 1400 {lab=VSS}
C {lab_pin.sym} 1480 1400 2 0 {name=l112 sig_type=std_logic lab=VSS}
T {two give the tail its wait} 1485 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MPD1
l=0.25u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1820 1370 1820 1350 {lab=VDD}
C {lab_pin.sym} 1820 1350 3 0 {name=l113 sig_type=std_logic lab=VDD}
N 1820 1430 1820 1450 {lab=CD1}
C {lab_pin.sym} 1820 1450 1 0 {name=l114 sig_type=std_logic lab=CD1}
N 1780 1400 1760 1400 {lab=CLK}
C {lab_pin.sym} 1760 1400 0 0 {name=l115 sig_type=std_logic lab=CLK}
N 1820 1400 1840 1400 {lab=VDD}
C {lab_pin.sym} 1840 1400 2 0 {name=l116 sig_type=std_logic lab=VDD}
T {two give the tail its wait} 1845 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1400 0 0 {name=MND2
l=0.25u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2180 1370 2180 1350 {lab=CD}
C {lab_pin.sym} 2180 1350 3 0 {name=l117 sig_type=std_logic lab=CD}
N 2180 1430 2180 1450 {lab=VSS}
C {lab_pin.sym} 2180 1450 1 0 {name=l118 sig_type=std_logic lab=VSS}
N 2140 1400 2120 1400 {lab=CD1}
C {lab_pin.sym} 2120 1400 0 0 {name=l119 sig_type=std_logic lab=CD1}
N 2180 1400 2200 1400 {lab=VSS}
C {lab_pin.sym} 2200 1400 2 0 {name=l120 sig_type=std_logic lab=VSS}
T {two give the tail its wait} 2205 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1400 0 0 {name=MPD2
l=0.25u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2540 1370 2540 1350 {lab=VDD}
C {lab_pin.sym} 2540 1350 3 0 {name=l121 sig_type=std_logic lab=VDD}
N 2540 1430 2540 1450 {lab=CD}
C {lab_pin.sym} 2540 1450 1 0 {name=l122 sig_type=std_logic lab=CD}
N 2500 1400 2480 1400 {lab=CD1}
C {lab_pin.sym} 2480 1400 0 0 {name=l123 sig_type=std_logic lab=CD1}
N 2540 1400 2560 1400 {lab=VDD}
C {lab_pin.sym} 2560 1400 2 0 {name=l124 sig_type=std_logic lab=VDD}
T {two give the tail its wait} 2565 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNSWA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 1570 20 1550 {lab=SW}
C {lab_pin.sym} 20 1550 3 0 {name=l125 sig_type=std_logic lab=SW}
N 20 1630 20 1650 {lab=VSS}
C {lab_pin.sym} 20 1650 1 0 {name=l126 sig_type=std_logic lab=VSS}
N -20 1600 -40 1600 {lab=ENB}
C {lab_pin.sym} -40 1600 0 0 {name=l127 sig_type=std_logic lab=ENB}
N 20 1600 40 1600 {lab=VSS}
C {lab_pin.sym} 40 1600 2 0 {name=l128 sig_type=std_logic lab=VSS}
T {opens at the clock edge itself} 45 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1600 0 0 {name=MNSWB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 1570 380 1550 {lab=SW}
C {lab_pin.sym} 380 1550 3 0 {name=l129 sig_type=std_logic lab=SW}
N 380 1630 380 1650 {lab=VSS}
C {lab_pin.sym} 380 1650 1 0 {name=l130 sig_type=std_logic lab=VSS}
N 340 1600 320 1600 {lab=CLK}
C {lab_pin.sym} 320 1600 0 0 {name=l131 sig_type=std_logic lab=CLK}
N 380 1600 400 1600 {lab=VSS}
C {lab_pin.sym} 400 1600 2 0 {name=l132 sig_type=std_logic lab=VSS}
T {opens at the clock edge itself} 405 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1600 0 0 {name=MNSWC
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 1570 740 1550 {lab=SW}
C {lab_pin.sym} 740 1550 3 0 {name=l133 sig_type=std_logic lab=SW}
N 740 1630 740 1650 {lab=VSS}
C {lab_pin.sym} 740 1650 1 0 {name=l134 sig_type=std_logic lab=VSS}
N 700 1600 680 1600 {lab=CD}
C {lab_pin.sym} 680 1600 0 0 {name=l135 sig_type=std_logic lab=CD}
N 740 1600 760 1600 {lab=VSS}
C {lab_pin.sym} 760 1600 2 0 {name=l136 sig_type=std_logic lab=VSS}
T {opens at the clock edge itself} 765 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1600 0 0 {name=MPSWA
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1100 1570 1100 1550 {lab=VDD}
C {lab_pin.sym} 1100 1550 3 0 {name=l137 sig_type=std_logic lab=VDD}
N 1100 1630 1100 1650 {lab=sw_x}
C {lab_pin.sym} 1100 1650 1 0 {name=l138 sig_type=std_logic lab=sw_x}
N 1060 1600 1040 1600 {lab=ENB}
C {lab_pin.sym} 1040 1600 0 0 {name=l139 sig_type=std_logic lab=ENB}
N 1100 1600 1120 1600 {lab=VDD}
C {lab_pin.sym} 1120 1600 2 0 {name=l140 sig_type=std_logic lab=VDD}
T {series PMOS widened} 1125 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1600 0 0 {name=MPSWB
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1460 1570 1460 1550 {lab=sw_x}
C {lab_pin.sym} 1460 1550 3 0 {name=l141 sig_type=std_logic lab=sw_x}
N 1460 1630 1460 1650 {lab=sw_y}
C {lab_pin.sym} 1460 1650 1 0 {name=l142 sig_type=std_logic lab=sw_y}
N 1420 1600 1400 1600 {lab=CLK}
C {lab_pin.sym} 1400 1600 0 0 {name=l143 sig_type=std_logic lab=CLK}
N 1460 1600 1480 1600 {lab=VDD}
C {lab_pin.sym} 1480 1600 2 0 {name=l144 sig_type=std_logic lab=VDD}
T {series PMOS widened} 1485 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MPSWC
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1820 1570 1820 1550 {lab=sw_y}
C {lab_pin.sym} 1820 1550 3 0 {name=l145 sig_type=std_logic lab=sw_y}
N 1820 1630 1820 1650 {lab=SW}
C {lab_pin.sym} 1820 1650 1 0 {name=l146 sig_type=std_logic lab=SW}
N 1780 1600 1760 1600 {lab=CD}
C {lab_pin.sym} 1760 1600 0 0 {name=l147 sig_type=std_logic lab=CD}
N 1820 1600 1840 1600 {lab=VDD}
C {lab_pin.sym} 1840 1600 2 0 {name=l148 sig_type=std_logic lab=VDD}
T {series PMOS widened} 1845 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1600 0 0 {name=MNSTA
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2180 1570 2180 1550 {lab=STB}
C {lab_pin.sym} 2180 1550 3 0 {name=l149 sig_type=std_logic lab=STB}
N 2180 1630 2180 1650 {lab=st_x}
C {lab_pin.sym} 2180 1650 1 0 {name=l150 sig_type=std_logic lab=st_x}
N 2140 1600 2120 1600 {lab=SW}
C {lab_pin.sym} 2120 1600 0 0 {name=l151 sig_type=std_logic lab=SW}
N 2180 1600 2200 1600 {lab=VSS}
C {lab_pin.sym} 2200 1600 2 0 {name=l152 sig_type=std_logic lab=VSS}
T {series NMOS widened} 2205 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1600 0 0 {name=MNSTB
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2540 1570 2540 1550 {lab=st_x}
C {lab_pin.sym} 2540 1550 3 0 {name=l153 sig_type=std_logic lab=st_x}
N 2540 1630 2540 1650 {lab=VSS}
C {lab_pin.sym} 2540 1650 1 0 {name=l154 sig_type=std_logic lab=VSS}
N 2500 1600 2480 1600 {lab=SWAPB}
C {lab_pin.sym} 2480 1600 0 0 {name=l155 sig_type=std_logic lab=SWAPB}
N 2540 1600 2560 1600 {lab=VSS}
C {lab_pin.sym} 2560 1600 2 0 {name=l156 sig_type=std_logic lab=VSS}
T {series NMOS widened} 2565 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPSTA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1770 20 1750 {lab=VDD}
C {lab_pin.sym} 20 1750 3 0 {name=l157 sig_type=std_logic lab=VDD}
N 20 1830 20 1850 {lab=STB}
C {lab_pin.sym} 20 1850 1 0 {name=l158 sig_type=std_logic lab=STB}
N -20 1800 -40 1800 {lab=SW}
C {lab_pin.sym} -40 1800 0 0 {name=l159 sig_type=std_logic lab=SW}
N 20 1800 40 1800 {lab=VDD}
C {lab_pin.sym} 40 1800 2 0 {name=l160 sig_type=std_logic lab=VDD}
T {drives the PMOS switch gates} 45 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1800 0 0 {name=MPSTB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 380 1770 380 1750 {lab=VDD}
C {lab_pin.sym} 380 1750 3 0 {name=l161 sig_type=std_logic lab=VDD}
N 380 1830 380 1850 {lab=STB}
C {lab_pin.sym} 380 1850 1 0 {name=l162 sig_type=std_logic lab=STB}
N 340 1800 320 1800 {lab=SWAPB}
C {lab_pin.sym} 320 1800 0 0 {name=l163 sig_type=std_logic lab=SWAPB}
N 380 1800 400 1800 {lab=VDD}
C {lab_pin.sym} 400 1800 2 0 {name=l164 sig_type=std_logic lab=VDD}
T {drives the PMOS switch gates} 405 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1800 0 0 {name=MNST
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 1770 740 1750 {lab=ST}
C {lab_pin.sym} 740 1750 3 0 {name=l165 sig_type=std_logic lab=ST}
N 740 1830 740 1850 {lab=VSS}
C {lab_pin.sym} 740 1850 1 0 {name=l166 sig_type=std_logic lab=VSS}
N 700 1800 680 1800 {lab=STB}
C {lab_pin.sym} 680 1800 0 0 {name=l167 sig_type=std_logic lab=STB}
N 740 1800 760 1800 {lab=VSS}
C {lab_pin.sym} 760 1800 2 0 {name=l168 sig_type=std_logic lab=VSS}
T {minimum logic inverter} 765 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1800 0 0 {name=MPST
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1100 1770 1100 1750 {lab=VDD}
C {lab_pin.sym} 1100 1750 3 0 {name=l169 sig_type=std_logic lab=VDD}
N 1100 1830 1100 1850 {lab=ST}
C {lab_pin.sym} 1100 1850 1 0 {name=l170 sig_type=std_logic lab=ST}
N 1060 1800 1040 1800 {lab=STB}
C {lab_pin.sym} 1040 1800 0 0 {name=l171 sig_type=std_logic lab=STB}
N 1100 1800 1120 1800 {lab=VDD}
C {lab_pin.sym} 1120 1800 2 0 {name=l172 sig_type=std_logic lab=VDD}
T {minimum logic inverter} 1125 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1800 0 0 {name=MNCRA
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1460 1770 1460 1750 {lab=CRB}
C {lab_pin.sym} 1460 1750 3 0 {name=l173 sig_type=std_logic lab=CRB}
N 1460 1830 1460 1850 {lab=cr_x}
C {lab_pin.sym} 1460 1850 1 0 {name=l174 sig_type=std_logic lab=cr_x}
N 1420 1800 1400 1800 {lab=SW}
C {lab_pin.sym} 1400 1800 0 0 {name=l175 sig_type=std_logic lab=SW}
N 1460 1800 1480 1800 {lab=VSS}
C {lab_pin.sym} 1480 1800 2 0 {name=l176 sig_type=std_logic lab=VSS}
T {series NMOS widened} 1485 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=MNCRB
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 1770 1820 1750 {lab=cr_x}
C {lab_pin.sym} 1820 1750 3 0 {name=l177 sig_type=std_logic lab=cr_x}
N 1820 1830 1820 1850 {lab=VSS}
C {lab_pin.sym} 1820 1850 1 0 {name=l178 sig_type=std_logic lab=VSS}
N 1780 1800 1760 1800 {lab=SWAP}
C {lab_pin.sym} 1760 1800 0 0 {name=l179 sig_type=std_logic lab=SWAP}
N 1820 1800 1840 1800 {lab=VSS}
C {lab_pin.sym} 1840 1800 2 0 {name=l180 sig_type=std_logic lab=VSS}
T {series NMOS widened} 1845 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1800 0 0 {name=MPCRA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2180 1770 2180 1750 {lab=VDD}
C {lab_pin.sym} 2180 1750 3 0 {name=l181 sig_type=std_logic lab=VDD}
N 2180 1830 2180 1850 {lab=CRB}
C {lab_pin.sym} 2180 1850 1 0 {name=l182 sig_type=std_logic lab=CRB}
N 2140 1800 2120 1800 {lab=SW}
C {lab_pin.sym} 2120 1800 0 0 {name=l183 sig_type=std_logic lab=SW}
N 2180 1800 2200 1800 {lab=VDD}
C {lab_pin.sym} 2200 1800 2 0 {name=l184 sig_type=std_logic lab=VDD}
T {drives the PMOS switch gates} 2205 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1800 0 0 {name=MPCRB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2540 1770 2540 1750 {lab=VDD}
C {lab_pin.sym} 2540 1750 3 0 {name=l185 sig_type=std_logic lab=VDD}
N 2540 1830 2540 1850 {lab=CRB}
C {lab_pin.sym} 2540 1850 1 0 {name=l186 sig_type=std_logic lab=CRB}
N 2500 1800 2480 1800 {lab=SWAP}
C {lab_pin.sym} 2480 1800 0 0 {name=l187 sig_type=std_logic lab=SWAP}
N 2540 1800 2560 1800 {lab=VDD}
C {lab_pin.sym} 2560 1800 2 0 {name=l188 sig_type=std_logic lab=VDD}
T {drives the PMOS switch gates} 2565 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNCR
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 1970 20 1950 {lab=CR}
C {lab_pin.sym} 20 1950 3 0 {name=l189 sig_type=std_logic lab=CR}
N 20 2030 20 2050 {lab=VSS}
C {lab_pin.sym} 20 2050 1 0 {name=l190 sig_type=std_logic lab=VSS}
N -20 2000 -40 2000 {lab=CRB}
C {lab_pin.sym} -40 2000 0 0 {name=l191 sig_type=std_logic lab=CRB}
N 20 2000 40 2000 {lab=VSS}
C {lab_pin.sym} 40 2000 2 0 {name=l192 sig_type=std_logic lab=VSS}
T {minimum logic inverter} 45 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2000 0 0 {name=MPCR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 380 1970 380 1950 {lab=VDD}
C {lab_pin.sym} 380 1950 3 0 {name=l193 sig_type=std_logic lab=VDD}
N 380 2030 380 2050 {lab=CR}
C {lab_pin.sym} 380 2050 1 0 {name=l194 sig_type=std_logic lab=CR}
N 340 2000 320 2000 {lab=CRB}
C {lab_pin.sym} 320 2000 0 0 {name=l195 sig_type=std_logic lab=CRB}
N 380 2000 400 2000 {lab=VDD}
C {lab_pin.sym} 400 2000 2 0 {name=l196 sig_type=std_logic lab=VDD}
T {minimum logic inverter} 405 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2000 0 0 {name=MNEVA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 1970 740 1950 {lab=EVALB}
C {lab_pin.sym} 740 1950 3 0 {name=l197 sig_type=std_logic lab=EVALB}
N 740 2030 740 2050 {lab=ev_x}
C {lab_pin.sym} 740 2050 1 0 {name=l198 sig_type=std_logic lab=ev_x}
N 700 2000 680 2000 {lab=CLK}
C {lab_pin.sym} 680 2000 0 0 {name=l199 sig_type=std_logic lab=CLK}
N 740 2000 760 2000 {lab=VSS}
C {lab_pin.sym} 760 2000 2 0 {name=l200 sig_type=std_logic lab=VSS}
T {series NMOS widened} 765 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2000 0 0 {name=MNEVB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1100 1970 1100 1950 {lab=ev_x}
C {lab_pin.sym} 1100 1950 3 0 {name=l201 sig_type=std_logic lab=ev_x}
N 1100 2030 1100 2050 {lab=ev_y}
C {lab_pin.sym} 1100 2050 1 0 {name=l202 sig_type=std_logic lab=ev_y}
N 1060 2000 1040 2000 {lab=CD}
C {lab_pin.sym} 1040 2000 0 0 {name=l203 sig_type=std_logic lab=CD}
N 1100 2000 1120 2000 {lab=VSS}
C {lab_pin.sym} 1120 2000 2 0 {name=l204 sig_type=std_logic lab=VSS}
T {series NMOS widened} 1125 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2000 0 0 {name=MNEVC
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1460 1970 1460 1950 {lab=ev_y}
C {lab_pin.sym} 1460 1950 3 0 {name=l205 sig_type=std_logic lab=ev_y}
N 1460 2030 1460 2050 {lab=VSS}
C {lab_pin.sym} 1460 2050 1 0 {name=l206 sig_type=std_logic lab=VSS}
N 1420 2000 1400 2000 {lab=EN}
C {lab_pin.sym} 1400 2000 0 0 {name=l207 sig_type=std_logic lab=EN}
N 1460 2000 1480 2000 {lab=VSS}
C {lab_pin.sym} 1480 2000 2 0 {name=l208 sig_type=std_logic lab=VSS}
T {series NMOS widened} 1485 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2000 0 0 {name=MPEVA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1820 1970 1820 1950 {lab=VDD}
C {lab_pin.sym} 1820 1950 3 0 {name=l209 sig_type=std_logic lab=VDD}
N 1820 2030 1820 2050 {lab=EVALB}
C {lab_pin.sym} 1820 2050 1 0 {name=l210 sig_type=std_logic lab=EVALB}
N 1780 2000 1760 2000 {lab=CLK}
C {lab_pin.sym} 1760 2000 0 0 {name=l211 sig_type=std_logic lab=CLK}
N 1820 2000 1840 2000 {lab=VDD}
C {lab_pin.sym} 1840 2000 2 0 {name=l212 sig_type=std_logic lab=VDD}
T {ends evaluation at the clock edge} 1845 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2000 0 0 {name=MPEVB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2180 1970 2180 1950 {lab=VDD}
C {lab_pin.sym} 2180 1950 3 0 {name=l213 sig_type=std_logic lab=VDD}
N 2180 2030 2180 2050 {lab=EVALB}
C {lab_pin.sym} 2180 2050 1 0 {name=l214 sig_type=std_logic lab=EVALB}
N 2140 2000 2120 2000 {lab=CD}
C {lab_pin.sym} 2120 2000 0 0 {name=l215 sig_type=std_logic lab=CD}
N 2180 2000 2200 2000 {lab=VDD}
C {lab_pin.sym} 2200 2000 2 0 {name=l216 sig_type=std_logic lab=VDD}
T {ends evaluation at the clock edge} 2205 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 2000 0 0 {name=MPEVC
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2540 1970 2540 1950 {lab=VDD}
C {lab_pin.sym} 2540 1950 3 0 {name=l217 sig_type=std_logic lab=VDD}
N 2540 2030 2540 2050 {lab=EVALB}
C {lab_pin.sym} 2540 2050 1 0 {name=l218 sig_type=std_logic lab=EVALB}
N 2500 2000 2480 2000 {lab=EN}
C {lab_pin.sym} 2480 2000 0 0 {name=l219 sig_type=std_logic lab=EN}
N 2540 2000 2560 2000 {lab=VDD}
C {lab_pin.sym} 2560 2000 2 0 {name=l220 sig_type=std_logic lab=VDD}
T {ends evaluation at the clock edge} 2565 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MNEV
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 2170 20 2150 {lab=EVAL}
C {lab_pin.sym} 20 2150 3 0 {name=l221 sig_type=std_logic lab=EVAL}
N 20 2230 20 2250 {lab=VSS}
C {lab_pin.sym} 20 2250 1 0 {name=l222 sig_type=std_logic lab=VSS}
N -20 2200 -40 2200 {lab=EVALB}
C {lab_pin.sym} -40 2200 0 0 {name=l223 sig_type=std_logic lab=EVALB}
N 20 2200 40 2200 {lab=VSS}
C {lab_pin.sym} 40 2200 2 0 {name=l224 sig_type=std_logic lab=VSS}
T {drives the four resets} 45 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2200 0 0 {name=MPEV
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 380 2170 380 2150 {lab=VDD}
C {lab_pin.sym} 380 2150 3 0 {name=l225 sig_type=std_logic lab=VDD}
N 380 2230 380 2250 {lab=EVAL}
C {lab_pin.sym} 380 2250 1 0 {name=l226 sig_type=std_logic lab=EVAL}
N 340 2200 320 2200 {lab=EVALB}
C {lab_pin.sym} 320 2200 0 0 {name=l227 sig_type=std_logic lab=EVALB}
N 380 2200 400 2200 {lab=VDD}
C {lab_pin.sym} 400 2200 2 0 {name=l228 sig_type=std_logic lab=VDD}
T {drives the four resets} 405 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2200 0 0 {name=MNTA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 2170 740 2150 {lab=EVALN}
C {lab_pin.sym} 740 2150 3 0 {name=l229 sig_type=std_logic lab=EVALN}
N 740 2230 740 2250 {lab=VSS}
C {lab_pin.sym} 740 2250 1 0 {name=l230 sig_type=std_logic lab=VSS}
N 700 2200 680 2200 {lab=EVAL}
C {lab_pin.sym} 680 2200 0 0 {name=l231 sig_type=std_logic lab=EVAL}
N 740 2200 760 2200 {lab=VSS}
C {lab_pin.sym} 760 2200 2 0 {name=l232 sig_type=std_logic lab=VSS}
T {tail starts after the resets let go} 765 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2200 0 0 {name=MPTA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1100 2170 1100 2150 {lab=VDD}
C {lab_pin.sym} 1100 2150 3 0 {name=l233 sig_type=std_logic lab=VDD}
N 1100 2230 1100 2250 {lab=EVALN}
C {lab_pin.sym} 1100 2250 1 0 {name=l234 sig_type=std_logic lab=EVALN}
N 1060 2200 1040 2200 {lab=EVAL}
C {lab_pin.sym} 1040 2200 0 0 {name=l235 sig_type=std_logic lab=EVAL}
N 1100 2200 1120 2200 {lab=VDD}
C {lab_pin.sym} 1120 2200 2 0 {name=l236 sig_type=std_logic lab=VDD}
T {tail starts after the resets let go} 1125 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2200 0 0 {name=MNTB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1460 2170 1460 2150 {lab=EVALT}
C {lab_pin.sym} 1460 2150 3 0 {name=l237 sig_type=std_logic lab=EVALT}
N 1460 2230 1460 2250 {lab=VSS}
C {lab_pin.sym} 1460 2250 1 0 {name=l238 sig_type=std_logic lab=VSS}
N 1420 2200 1400 2200 {lab=EVALN}
C {lab_pin.sym} 1400 2200 0 0 {name=l239 sig_type=std_logic lab=EVALN}
N 1460 2200 1480 2200 {lab=VSS}
C {lab_pin.sym} 1480 2200 2 0 {name=l240 sig_type=std_logic lab=VSS}
T {tail starts after the resets let go} 1485 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2200 0 0 {name=MPTB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1820 2170 1820 2150 {lab=VDD}
C {lab_pin.sym} 1820 2150 3 0 {name=l241 sig_type=std_logic lab=VDD}
N 1820 2230 1820 2250 {lab=EVALT}
C {lab_pin.sym} 1820 2250 1 0 {name=l242 sig_type=std_logic lab=EVALT}
N 1780 2200 1760 2200 {lab=EVALN}
C {lab_pin.sym} 1760 2200 0 0 {name=l243 sig_type=std_logic lab=EVALN}
N 1820 2200 1840 2200 {lab=VDD}
C {lab_pin.sym} 1840 2200 2 0 {name=l244 sig_type=std_logic lab=VDD}
T {tail starts after the resets let go} 1845 2245 0 0 0.2 0.2 {}
T {Output latch, holds OUT through reset} -60 2490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MNQP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 2570 20 2550 {lab=SET}
C {lab_pin.sym} 20 2550 3 0 {name=l245 sig_type=std_logic lab=SET}
N 20 2630 20 2650 {lab=VSS}
C {lab_pin.sym} 20 2650 1 0 {name=l246 sig_type=std_logic lab=VSS}
N -20 2600 -40 2600 {lab=QP}
C {lab_pin.sym} -40 2600 0 0 {name=l247 sig_type=std_logic lab=QP}
N 20 2600 40 2600 {lab=VSS}
C {lab_pin.sym} 40 2600 2 0 {name=l248 sig_type=std_logic lab=VSS}
T {holds SET low until QP falls} 45 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2600 0 0 {name=MPQP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 380 2570 380 2550 {lab=QN}
C {lab_pin.sym} 380 2550 3 0 {name=l249 sig_type=std_logic lab=QN}
N 380 2630 380 2650 {lab=SET}
C {lab_pin.sym} 380 2650 1 0 {name=l250 sig_type=std_logic lab=SET}
N 340 2600 320 2600 {lab=QP}
C {lab_pin.sym} 320 2600 0 0 {name=l251 sig_type=std_logic lab=QP}
N 380 2600 400 2600 {lab=VDD}
C {lab_pin.sym} 400 2600 2 0 {name=l252 sig_type=std_logic lab=VDD}
T {fed from QN: no SET while both Q fall} 405 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2600 0 0 {name=MNQN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 2570 740 2550 {lab=RST}
C {lab_pin.sym} 740 2550 3 0 {name=l253 sig_type=std_logic lab=RST}
N 740 2630 740 2650 {lab=VSS}
C {lab_pin.sym} 740 2650 1 0 {name=l254 sig_type=std_logic lab=VSS}
N 700 2600 680 2600 {lab=QN}
C {lab_pin.sym} 680 2600 0 0 {name=l255 sig_type=std_logic lab=QN}
N 740 2600 760 2600 {lab=VSS}
C {lab_pin.sym} 760 2600 2 0 {name=l256 sig_type=std_logic lab=VSS}
T {holds RST low until QN falls} 765 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2600 0 0 {name=MPQN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1100 2570 1100 2550 {lab=QP}
C {lab_pin.sym} 1100 2550 3 0 {name=l257 sig_type=std_logic lab=QP}
N 1100 2630 1100 2650 {lab=RST}
C {lab_pin.sym} 1100 2650 1 0 {name=l258 sig_type=std_logic lab=RST}
N 1060 2600 1040 2600 {lab=QN}
C {lab_pin.sym} 1040 2600 0 0 {name=l259 sig_type=std_logic lab=QN}
N 1100 2600 1120 2600 {lab=VDD}
C {lab_pin.sym} 1120 2600 2 0 {name=l260 sig_type=std_logic lab=VDD}
T {fed from QP: no RST while both Q fall} 1125 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2600 0 0 {name=MNSR1A
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1460 2570 1460 2550 {lab=OUT}
C {lab_pin.sym} 1460 2550 3 0 {name=l261 sig_type=std_logic lab=OUT}
N 1460 2630 1460 2650 {lab=VSS}
C {lab_pin.sym} 1460 2650 1 0 {name=l262 sig_type=std_logic lab=VSS}
N 1420 2600 1400 2600 {lab=RST}
C {lab_pin.sym} 1400 2600 0 0 {name=l263 sig_type=std_logic lab=RST}
N 1460 2600 1480 2600 {lab=VSS}
C {lab_pin.sym} 1480 2600 2 0 {name=l264 sig_type=std_logic lab=VSS}
T {minimum logic NOR latch} 1485 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2600 0 0 {name=MNSR1B
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 2570 1820 2550 {lab=OUT}
C {lab_pin.sym} 1820 2550 3 0 {name=l265 sig_type=std_logic lab=OUT}
N 1820 2630 1820 2650 {lab=VSS}
C {lab_pin.sym} 1820 2650 1 0 {name=l266 sig_type=std_logic lab=VSS}
N 1780 2600 1760 2600 {lab=OUTB}
C {lab_pin.sym} 1760 2600 0 0 {name=l267 sig_type=std_logic lab=OUTB}
N 1820 2600 1840 2600 {lab=VSS}
C {lab_pin.sym} 1840 2600 2 0 {name=l268 sig_type=std_logic lab=VSS}
T {minimum logic NOR latch} 1845 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2600 0 0 {name=MPSR1A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2180 2570 2180 2550 {lab=VDD}
C {lab_pin.sym} 2180 2550 3 0 {name=l269 sig_type=std_logic lab=VDD}
N 2180 2630 2180 2650 {lab=sr1_x}
C {lab_pin.sym} 2180 2650 1 0 {name=l270 sig_type=std_logic lab=sr1_x}
N 2140 2600 2120 2600 {lab=RST}
C {lab_pin.sym} 2120 2600 0 0 {name=l271 sig_type=std_logic lab=RST}
N 2180 2600 2200 2600 {lab=VDD}
C {lab_pin.sym} 2200 2600 2 0 {name=l272 sig_type=std_logic lab=VDD}
T {minimum logic NOR latch} 2205 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 2600 0 0 {name=MPSR1B
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2540 2570 2540 2550 {lab=sr1_x}
C {lab_pin.sym} 2540 2550 3 0 {name=l273 sig_type=std_logic lab=sr1_x}
N 2540 2630 2540 2650 {lab=OUT}
C {lab_pin.sym} 2540 2650 1 0 {name=l274 sig_type=std_logic lab=OUT}
N 2500 2600 2480 2600 {lab=OUTB}
C {lab_pin.sym} 2480 2600 0 0 {name=l275 sig_type=std_logic lab=OUTB}
N 2540 2600 2560 2600 {lab=VDD}
C {lab_pin.sym} 2560 2600 2 0 {name=l276 sig_type=std_logic lab=VDD}
T {minimum logic NOR latch} 2565 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MNSR2A
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 2770 20 2750 {lab=OUTB}
C {lab_pin.sym} 20 2750 3 0 {name=l277 sig_type=std_logic lab=OUTB}
N 20 2830 20 2850 {lab=VSS}
C {lab_pin.sym} 20 2850 1 0 {name=l278 sig_type=std_logic lab=VSS}
N -20 2800 -40 2800 {lab=SET}
C {lab_pin.sym} -40 2800 0 0 {name=l279 sig_type=std_logic lab=SET}
N 20 2800 40 2800 {lab=VSS}
C {lab_pin.sym} 40 2800 2 0 {name=l280 sig_type=std_logic lab=VSS}
T {minimum logic NOR latch} 45 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2800 0 0 {name=MNSR2B
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 2770 380 2750 {lab=OUTB}
C {lab_pin.sym} 380 2750 3 0 {name=l281 sig_type=std_logic lab=OUTB}
N 380 2830 380 2850 {lab=VSS}
C {lab_pin.sym} 380 2850 1 0 {name=l282 sig_type=std_logic lab=VSS}
N 340 2800 320 2800 {lab=OUT}
C {lab_pin.sym} 320 2800 0 0 {name=l283 sig_type=std_logic lab=OUT}
N 380 2800 400 2800 {lab=VSS}
C {lab_pin.sym} 400 2800 2 0 {name=l284 sig_type=std_logic lab=VSS}
T {minimum logic NOR latch} 405 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2800 0 0 {name=MPSR2A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 740 2770 740 2750 {lab=VDD}
C {lab_pin.sym} 740 2750 3 0 {name=l285 sig_type=std_logic lab=VDD}
N 740 2830 740 2850 {lab=sr2_x}
C {lab_pin.sym} 740 2850 1 0 {name=l286 sig_type=std_logic lab=sr2_x}
N 700 2800 680 2800 {lab=SET}
C {lab_pin.sym} 680 2800 0 0 {name=l287 sig_type=std_logic lab=SET}
N 740 2800 760 2800 {lab=VDD}
C {lab_pin.sym} 760 2800 2 0 {name=l288 sig_type=std_logic lab=VDD}
T {minimum logic NOR latch} 765 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2800 0 0 {name=MPSR2B
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1100 2770 1100 2750 {lab=sr2_x}
C {lab_pin.sym} 1100 2750 3 0 {name=l289 sig_type=std_logic lab=sr2_x}
N 1100 2830 1100 2850 {lab=OUTB}
C {lab_pin.sym} 1100 2850 1 0 {name=l290 sig_type=std_logic lab=OUTB}
N 1060 2800 1040 2800 {lab=OUT}
C {lab_pin.sym} 1040 2800 0 0 {name=l291 sig_type=std_logic lab=OUT}
N 1100 2800 1120 2800 {lab=VDD}
C {lab_pin.sym} 1120 2800 2 0 {name=l292 sig_type=std_logic lab=VDD}
T {minimum logic NOR latch} 1125 2845 0 0 0.2 0.2 {}
