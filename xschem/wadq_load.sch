v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WADQ output loads and reference resistor} 0 -560 0 0 0.4 0.4 {}
C {iopin.sym} -200 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -470 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -440 0 0 {name=p3 lab=OUTIP}
C {iopin.sym} -200 -410 0 0 {name=p4 lab=OUTIN}
C {iopin.sym} -200 -380 0 0 {name=p5 lab=OUTQP}
C {iopin.sym} -200 -350 0 0 {name=p6 lab=OUTQN}
C {iopin.sym} -200 -320 0 0 {name=p7 lab=TREF}
C {sg13g2_pr/rsil.sym} 100 -300 0 0 {name=R1 w=2.5e-6 l=358.7e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -330 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -270 0 0 {name=l2 sig_type=std_logic lab=OUTIP}
C {sg13g2_pr/cap_cmim.sym} 190 -300 0 0 {name=C1 model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 190 -330 0 0 {name=l3 sig_type=std_logic lab=OUTIP}
C {lab_pin.sym} 190 -270 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rsil.sym} 320 -300 0 0 {name=R2 w=2.5e-6 l=358.7e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -330 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -270 0 0 {name=l6 sig_type=std_logic lab=OUTIN}
C {sg13g2_pr/cap_cmim.sym} 410 -300 0 0 {name=C2 model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 410 -330 0 0 {name=l7 sig_type=std_logic lab=OUTIN}
C {lab_pin.sym} 410 -270 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rsil.sym} 540 -300 0 0 {name=R3 w=2.5e-6 l=358.7e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 -330 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 -270 0 0 {name=l10 sig_type=std_logic lab=OUTQP}
C {sg13g2_pr/cap_cmim.sym} 630 -300 0 0 {name=C3 model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 630 -330 0 0 {name=l11 sig_type=std_logic lab=OUTQP}
C {lab_pin.sym} 630 -270 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rsil.sym} 760 -300 0 0 {name=R4 w=2.5e-6 l=358.7e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -330 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -270 0 0 {name=l14 sig_type=std_logic lab=OUTQN}
C {sg13g2_pr/cap_cmim.sym} 850 -300 0 0 {name=C4 model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 850 -330 0 0 {name=l15 sig_type=std_logic lab=OUTQN}
C {lab_pin.sym} 850 -270 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rsil.sym} 980 -300 0 0 {name=R5 w=2.5e-6 l=358.7e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -330 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -270 0 0 {name=l18 sig_type=std_logic lab=TREF}
C {sg13g2_pr/cap_cmim.sym} 1070 -300 0 0 {name=C5 model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1070 -330 0 0 {name=l19 sig_type=std_logic lab=TREF}
C {lab_pin.sym} 1070 -270 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {rsil 1 kOhm, W 2.5 um for 0.13 % matching (2 sigma)} 100 -220 0 0 0.2 0.2 {layer=8}
T {cap_cmim 0.3 pF, the integrator input} 100 -190 0 0 0.2 0.2 {layer=8}
T {TREF is the fifth identical branch, so kickback moves both comparator inputs alike} 100 -160 0 0 0.2 0.2 {layer=8}
