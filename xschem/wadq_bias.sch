v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WADQ bias} 160 -720 0 0 0.4 0.4 {}
C {iopin.sym} -150 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -150 -230 0 0 {name=p2 lab=VSS}
C {iopin.sym} -150 -260 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -150 -290 0 0 {name=p4 lab=VCAS}
C {opin.sym} -150 -320 0 0 {name=p5 lab=VBP}
C {opin.sym} -150 -350 0 0 {name=p6 lab=VBPC}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP1 w=0.5u l=0.5u ng=1 m=400 model=sg13_lv_pmos spiceprefix=X}
N 220 -170 220 -140 {lab=NA}
C {lab_pin.sym} 220 -140 0 0 {name=l1 sig_type=std_logic lab=NA}
N 180 -200 140 -200 {lab=VBP}
C {lab_pin.sym} 140 -200 0 0 {name=l2 sig_type=std_logic lab=VBP}
N 220 -230 220 -260 {lab=VDD}
C {lab_pin.sym} 220 -260 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 220 -200 260 -200 {lab=VDD}
C {lab_pin.sym} 260 -200 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {bias diode source, 400 units of 0.1 uA} 270 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=MP2 w=0.5u l=0.5u ng=1 m=400 model=sg13_lv_pmos spiceprefix=X}
N 580 -170 580 -140 {lab=IBIAS}
C {lab_pin.sym} 580 -140 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
N 540 -200 500 -200 {lab=VBPC}
C {lab_pin.sym} 500 -200 0 0 {name=l6 sig_type=std_logic lab=VBPC}
N 580 -230 580 -260 {lab=NA}
C {lab_pin.sym} 580 -260 0 0 {name=l7 sig_type=std_logic lab=NA}
N 580 -200 620 -200 {lab=VDD}
C {lab_pin.sym} 620 -200 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {bias diode cascode} 630 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rsil.sym} 920 -200 0 0 {name=R1 w=0.5e-6 l=2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 920 -230 920 -260 {lab=IBIAS}
C {lab_pin.sym} 920 -260 0 0 {name=l9 sig_type=std_logic lab=IBIAS}
N 920 -170 920 -140 {lab=VBP}
C {lab_pin.sym} 920 -140 0 0 {name=l10 sig_type=std_logic lab=VBP}
T {carries no current, keeps IBIAS apart from VBP} 990 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -200 0 0 {name=MP3 w=0.5u l=0.5u ng=1 m=100 model=sg13_lv_pmos spiceprefix=X}
N 1300 -170 1300 -140 {lab=NM}
C {lab_pin.sym} 1300 -140 0 0 {name=l11 sig_type=std_logic lab=NM}
N 1260 -200 1220 -200 {lab=VBP}
C {lab_pin.sym} 1220 -200 0 0 {name=l12 sig_type=std_logic lab=VBP}
N 1300 -230 1300 -260 {lab=VDD}
C {lab_pin.sym} 1300 -260 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 1300 -200 1340 -200 {lab=VDD}
C {lab_pin.sym} 1340 -200 0 0 {name=l14 sig_type=std_logic lab=VDD}
T {10 uA into the NMOS mirror} 1350 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -200 0 0 {name=MN1 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1660 -230 1660 -260 {lab=NM}
C {lab_pin.sym} 1660 -260 0 0 {name=l15 sig_type=std_logic lab=NM}
N 1620 -200 1580 -200 {lab=NM}
C {lab_pin.sym} 1580 -200 0 0 {name=l16 sig_type=std_logic lab=NM}
N 1660 -170 1660 -140 {lab=VSS}
C {lab_pin.sym} 1660 -140 0 0 {name=l17 sig_type=std_logic lab=VSS}
N 1660 -200 1700 -200 {lab=VSS}
C {lab_pin.sym} 1700 -200 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {NMOS mirror diode} 1710 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=MN2 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 -230 2020 -260 {lab=VBPC}
C {lab_pin.sym} 2020 -260 0 0 {name=l19 sig_type=std_logic lab=VBPC}
N 1980 -200 1940 -200 {lab=NM}
C {lab_pin.sym} 1940 -200 0 0 {name=l20 sig_type=std_logic lab=NM}
N 2020 -170 2020 -140 {lab=VSS}
C {lab_pin.sym} 2020 -140 0 0 {name=l21 sig_type=std_logic lab=VSS}
N 2020 -200 2060 -200 {lab=VSS}
C {lab_pin.sym} 2060 -200 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {10 uA sink for VBPC} 2070 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -460 0 0 {name=MP4 w=0.5u l=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 220 -430 220 -400 {lab=NY}
C {lab_pin.sym} 220 -400 0 0 {name=l23 sig_type=std_logic lab=NY}
N 180 -460 140 -460 {lab=VBPC}
C {lab_pin.sym} 140 -460 0 0 {name=l24 sig_type=std_logic lab=VBPC}
N 220 -490 220 -520 {lab=VDD}
C {lab_pin.sym} 220 -520 0 0 {name=l25 sig_type=std_logic lab=VDD}
N 220 -460 260 -460 {lab=VDD}
C {lab_pin.sym} 260 -460 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {sets source Vsd, about 0.2 V} 270 -420 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -460 0 0 {name=MP5 w=0.5u l=0.5u ng=1 m=100 model=sg13_lv_pmos spiceprefix=X}
N 580 -430 580 -400 {lab=VBPC}
C {lab_pin.sym} 580 -400 0 0 {name=l27 sig_type=std_logic lab=VBPC}
N 540 -460 500 -460 {lab=VBPC}
C {lab_pin.sym} 500 -460 0 0 {name=l28 sig_type=std_logic lab=VBPC}
N 580 -490 580 -520 {lab=NY}
C {lab_pin.sym} 580 -520 0 0 {name=l29 sig_type=std_logic lab=NY}
N 580 -460 620 -460 {lab=VDD}
C {lab_pin.sym} 620 -460 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {cascode replica at unit density} 630 -420 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -460 0 0 {name=MP6 w=0.5u l=0.5u ng=1 m=100 model=sg13_lv_pmos spiceprefix=X}
N 940 -430 940 -400 {lab=NC}
C {lab_pin.sym} 940 -400 0 0 {name=l31 sig_type=std_logic lab=NC}
N 900 -460 860 -460 {lab=VBP}
C {lab_pin.sym} 860 -460 0 0 {name=l32 sig_type=std_logic lab=VBP}
N 940 -490 940 -520 {lab=VDD}
C {lab_pin.sym} 940 -520 0 0 {name=l33 sig_type=std_logic lab=VDD}
N 940 -460 980 -460 {lab=VDD}
C {lab_pin.sym} 980 -460 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {10 uA for VCAS} 990 -420 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -460 0 0 {name=MP7 w=0.5u l=0.5u ng=1 m=100 model=sg13_lv_pmos spiceprefix=X}
N 1300 -430 1300 -400 {lab=VCAS}
C {lab_pin.sym} 1300 -400 0 0 {name=l35 sig_type=std_logic lab=VCAS}
N 1260 -460 1220 -460 {lab=VBPC}
C {lab_pin.sym} 1220 -460 0 0 {name=l36 sig_type=std_logic lab=VBPC}
N 1300 -490 1300 -520 {lab=NC}
C {lab_pin.sym} 1300 -520 0 0 {name=l37 sig_type=std_logic lab=NC}
N 1300 -460 1340 -460 {lab=VDD}
C {lab_pin.sym} 1340 -460 0 0 {name=l38 sig_type=std_logic lab=VDD}
T {cascode of the VCAS source} 1350 -420 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -460 0 0 {name=MN3 w=10u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1660 -490 1660 -520 {lab=VCAS}
C {lab_pin.sym} 1660 -520 0 0 {name=l39 sig_type=std_logic lab=VCAS}
N 1620 -460 1580 -460 {lab=VCAS}
C {lab_pin.sym} 1580 -460 0 0 {name=l40 sig_type=std_logic lab=VCAS}
N 1660 -430 1660 -400 {lab=NX}
C {lab_pin.sym} 1660 -400 0 0 {name=l41 sig_type=std_logic lab=NX}
N 1660 -460 1700 -460 {lab=VSS}
C {lab_pin.sym} 1700 -460 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {quarter of the unit cascode} 1710 -420 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -460 0 0 {name=MN4 w=1.6u l=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 -490 2020 -520 {lab=NX}
C {lab_pin.sym} 2020 -520 0 0 {name=l43 sig_type=std_logic lab=NX}
N 1980 -460 1940 -460 {lab=VCAS}
C {lab_pin.sym} 1940 -460 0 0 {name=l44 sig_type=std_logic lab=VCAS}
N 2020 -430 2020 -400 {lab=VSS}
C {lab_pin.sym} 2020 -400 0 0 {name=l45 sig_type=std_logic lab=VSS}
N 2020 -460 2060 -460 {lab=VSS}
C {lab_pin.sym} 2060 -460 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {triode, sets unit source Vds: 0.26 V at ss_hot, 37 mV over the source's vdss at code 31} 2070 -420 0 0 0.2 0.2 {layer=8}
