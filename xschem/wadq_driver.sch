v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WADQ cell switch driver} -400 -220 0 0 0.6 0.6 {}
T {Each register holds CH or POL in q and qb, written together through two pass gates so that
both bits and both polarities switch at the same time. The decode NOR rises through a wide
PMOS pair and falls through a long NMOS, so the incoming switch turns on before the
outgoing one turns off.} -400 -140 0 0 0.25 0.25 {}
C {iopin.sym} -400 100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 140 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 180 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 220 0 0 {name=p4 lab=CH}
C {ipin.sym} -400 260 0 0 {name=p5 lab=POL}
C {opin.sym} -400 300 0 0 {name=p6 lab=GIP}
C {opin.sym} -400 340 0 0 {name=p7 lab=GIN}
C {opin.sym} -400 380 0 0 {name=p8 lab=GQP}
C {opin.sym} -400 420 0 0 {name=p9 lab=GQN}
T {Clock inverters} 0 -20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MCN1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 100 40 100 {lab=CLK}
C {lab_pin.sym} 40 100 0 0 {name=l_MCN1_g sig_type=std_logic lab=CLK}
N 120 70 120 40 {lab=clkb}
C {lab_pin.sym} 120 40 2 0 {name=l_MCN1_t sig_type=std_logic lab=clkb}
N 120 130 120 160 {lab=VSS}
C {lab_pin.sym} 120 160 2 0 {name=l_MCN1_b sig_type=std_logic lab=VSS}
N 120 100 160 100 {lab=VSS}
C {lab_pin.sym} 160 100 2 0 {name=l_MCN1_bulk sig_type=std_logic lab=VSS}
T {wide N, early rising edge} 40 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 100 0 0 {name=MCP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 460 100 420 100 {lab=CLK}
C {lab_pin.sym} 420 100 0 0 {name=l_MCP1_g sig_type=std_logic lab=CLK}
N 500 70 500 40 {lab=VDD}
C {lab_pin.sym} 500 40 2 0 {name=l_MCP1_t sig_type=std_logic lab=VDD}
N 500 130 500 160 {lab=clkb}
C {lab_pin.sym} 500 160 2 0 {name=l_MCP1_b sig_type=std_logic lab=clkb}
N 500 100 540 100 {lab=VDD}
C {lab_pin.sym} 540 100 2 0 {name=l_MCP1_bulk sig_type=std_logic lab=VDD}
T {narrow P, CLK pin under 5 fF} 420 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 100 0 0 {name=MCN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 100 800 100 {lab=clkb}
C {lab_pin.sym} 800 100 0 0 {name=l_MCN2_g sig_type=std_logic lab=clkb}
N 880 70 880 40 {lab=clkp}
C {lab_pin.sym} 880 40 2 0 {name=l_MCN2_t sig_type=std_logic lab=clkp}
N 880 130 880 160 {lab=VSS}
C {lab_pin.sym} 880 160 2 0 {name=l_MCN2_b sig_type=std_logic lab=VSS}
N 880 100 920 100 {lab=VSS}
C {lab_pin.sym} 920 100 2 0 {name=l_MCN2_bulk sig_type=std_logic lab=VSS}
T {falling edge not timed} 800 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 100 0 0 {name=MCP2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 100 1180 100 {lab=clkb}
C {lab_pin.sym} 1180 100 0 0 {name=l_MCP2_g sig_type=std_logic lab=clkb}
N 1260 70 1260 40 {lab=VDD}
C {lab_pin.sym} 1260 40 2 0 {name=l_MCP2_t sig_type=std_logic lab=VDD}
N 1260 130 1260 160 {lab=clkp}
C {lab_pin.sym} 1260 160 2 0 {name=l_MCP2_b sig_type=std_logic lab=clkp}
N 1260 100 1300 100 {lab=VDD}
C {lab_pin.sym} 1300 100 2 0 {name=l_MCP2_bulk sig_type=std_logic lab=VDD}
T {wide P, fast rise into six gates} 1180 175 0 0 0.2 0.2 {}
T {Register CH, dynamic master and static slave} 0 500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 620 0 0 {name=MN1ch
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 620 40 620 {lab=clkb}
C {lab_pin.sym} 40 620 0 0 {name=l_MN1ch_g sig_type=std_logic lab=clkb}
N 120 590 120 560 {lab=mch}
C {lab_pin.sym} 120 560 2 0 {name=l_MN1ch_t sig_type=std_logic lab=mch}
N 120 650 120 680 {lab=CH}
C {lab_pin.sym} 120 680 2 0 {name=l_MN1ch_b sig_type=std_logic lab=CH}
N 120 620 160 620 {lab=VSS}
C {lab_pin.sym} 160 620 2 0 {name=l_MN1ch_bulk sig_type=std_logic lab=VSS}
T {minimum, master has 5 ns} 40 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 620 0 0 {name=MP1ch
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 460 620 420 620 {lab=clkp}
C {lab_pin.sym} 420 620 0 0 {name=l_MP1ch_g sig_type=std_logic lab=clkp}
N 500 590 500 560 {lab=CH}
C {lab_pin.sym} 500 560 2 0 {name=l_MP1ch_t sig_type=std_logic lab=CH}
N 500 650 500 680 {lab=mch}
C {lab_pin.sym} 500 680 2 0 {name=l_MP1ch_b sig_type=std_logic lab=mch}
N 500 620 540 620 {lab=VDD}
C {lab_pin.sym} 540 620 2 0 {name=l_MP1ch_bulk sig_type=std_logic lab=VDD}
T {minimum, master has 5 ns} 420 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 620 0 0 {name=MN2ch
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 620 800 620 {lab=mch}
C {lab_pin.sym} 800 620 0 0 {name=l_MN2ch_g sig_type=std_logic lab=mch}
N 880 590 880 560 {lab=mbch}
C {lab_pin.sym} 880 560 2 0 {name=l_MN2ch_t sig_type=std_logic lab=mbch}
N 880 650 880 680 {lab=VSS}
C {lab_pin.sym} 880 680 2 0 {name=l_MN2ch_b sig_type=std_logic lab=VSS}
N 880 620 920 620 {lab=VSS}
C {lab_pin.sym} 920 620 2 0 {name=l_MN2ch_bulk sig_type=std_logic lab=VSS}
T {drives qb, matches mbb inverter} 800 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 620 0 0 {name=MP2ch
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 620 1180 620 {lab=mch}
C {lab_pin.sym} 1180 620 0 0 {name=l_MP2ch_g sig_type=std_logic lab=mch}
N 1260 590 1260 560 {lab=VDD}
C {lab_pin.sym} 1260 560 2 0 {name=l_MP2ch_t sig_type=std_logic lab=VDD}
N 1260 650 1260 680 {lab=mbch}
C {lab_pin.sym} 1260 680 2 0 {name=l_MP2ch_b sig_type=std_logic lab=mbch}
N 1260 620 1300 620 {lab=VDD}
C {lab_pin.sym} 1300 620 2 0 {name=l_MP2ch_bulk sig_type=std_logic lab=VDD}
T {drives qb, matches mbb inverter} 1180 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 620 0 0 {name=MN3ch
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1600 620 1560 620 {lab=mbch}
C {lab_pin.sym} 1560 620 0 0 {name=l_MN3ch_g sig_type=std_logic lab=mbch}
N 1640 590 1640 560 {lab=mbbch}
C {lab_pin.sym} 1640 560 2 0 {name=l_MN3ch_t sig_type=std_logic lab=mbbch}
N 1640 650 1640 680 {lab=VSS}
C {lab_pin.sym} 1640 680 2 0 {name=l_MN3ch_b sig_type=std_logic lab=VSS}
N 1640 620 1680 620 {lab=VSS}
C {lab_pin.sym} 1680 620 2 0 {name=l_MN3ch_bulk sig_type=std_logic lab=VSS}
T {writes slave through pass gate} 1560 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 620 0 0 {name=MP3ch
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1980 620 1940 620 {lab=mbch}
C {lab_pin.sym} 1940 620 0 0 {name=l_MP3ch_g sig_type=std_logic lab=mbch}
N 2020 590 2020 560 {lab=VDD}
C {lab_pin.sym} 2020 560 2 0 {name=l_MP3ch_t sig_type=std_logic lab=VDD}
N 2020 650 2020 680 {lab=mbbch}
C {lab_pin.sym} 2020 680 2 0 {name=l_MP3ch_b sig_type=std_logic lab=mbbch}
N 2020 620 2060 620 {lab=VDD}
C {lab_pin.sym} 2060 620 2 0 {name=l_MP3ch_bulk sig_type=std_logic lab=VDD}
T {writes slave through pass gate} 1940 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 620 0 0 {name=MN4ch
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2360 620 2320 620 {lab=clkp}
C {lab_pin.sym} 2320 620 0 0 {name=l_MN4ch_g sig_type=std_logic lab=clkp}
N 2400 590 2400 560 {lab=qch}
C {lab_pin.sym} 2400 560 2 0 {name=l_MN4ch_t sig_type=std_logic lab=qch}
N 2400 650 2400 680 {lab=mbbch}
C {lab_pin.sym} 2400 680 2 0 {name=l_MN4ch_b sig_type=std_logic lab=mbbch}
N 2400 620 2440 620 {lab=VSS}
C {lab_pin.sym} 2440 620 2 0 {name=l_MN4ch_bulk sig_type=std_logic lab=VSS}
T {slave write, on delay path} 2320 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 620 0 0 {name=MP4ch
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2740 620 2700 620 {lab=clkb}
C {lab_pin.sym} 2700 620 0 0 {name=l_MP4ch_g sig_type=std_logic lab=clkb}
N 2780 590 2780 560 {lab=mbbch}
C {lab_pin.sym} 2780 560 2 0 {name=l_MP4ch_t sig_type=std_logic lab=mbbch}
N 2780 650 2780 680 {lab=qch}
C {lab_pin.sym} 2780 680 2 0 {name=l_MP4ch_b sig_type=std_logic lab=qch}
N 2780 620 2820 620 {lab=VDD}
C {lab_pin.sym} 2820 620 2 0 {name=l_MP4ch_bulk sig_type=std_logic lab=VDD}
T {slave write, on delay path} 2700 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 880 0 0 {name=MN5ch
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 880 40 880 {lab=clkp}
C {lab_pin.sym} 40 880 0 0 {name=l_MN5ch_g sig_type=std_logic lab=clkp}
N 120 850 120 820 {lab=qbch}
C {lab_pin.sym} 120 820 2 0 {name=l_MN5ch_t sig_type=std_logic lab=qbch}
N 120 910 120 940 {lab=mbch}
C {lab_pin.sym} 120 940 2 0 {name=l_MN5ch_b sig_type=std_logic lab=mbch}
N 120 880 160 880 {lab=VSS}
C {lab_pin.sym} 160 880 2 0 {name=l_MN5ch_bulk sig_type=std_logic lab=VSS}
T {slave write, on delay path} 40 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 880 0 0 {name=MP5ch
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 460 880 420 880 {lab=clkb}
C {lab_pin.sym} 420 880 0 0 {name=l_MP5ch_g sig_type=std_logic lab=clkb}
N 500 850 500 820 {lab=mbch}
C {lab_pin.sym} 500 820 2 0 {name=l_MP5ch_t sig_type=std_logic lab=mbch}
N 500 910 500 940 {lab=qbch}
C {lab_pin.sym} 500 940 2 0 {name=l_MP5ch_b sig_type=std_logic lab=qbch}
N 500 880 540 880 {lab=VDD}
C {lab_pin.sym} 540 880 2 0 {name=l_MP5ch_bulk sig_type=std_logic lab=VDD}
T {slave write, on delay path} 420 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 880 0 0 {name=MN6ch
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 880 800 880 {lab=qbch}
C {lab_pin.sym} 800 880 0 0 {name=l_MN6ch_g sig_type=std_logic lab=qbch}
N 880 850 880 820 {lab=qch}
C {lab_pin.sym} 880 820 2 0 {name=l_MN6ch_t sig_type=std_logic lab=qch}
N 880 910 880 940 {lab=VSS}
C {lab_pin.sym} 880 940 2 0 {name=l_MN6ch_b sig_type=std_logic lab=VSS}
N 880 880 920 880 {lab=VSS}
C {lab_pin.sym} 920 880 2 0 {name=l_MN6ch_bulk sig_type=std_logic lab=VSS}
T {long weak keeper, loses to writes} 800 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 880 0 0 {name=MP6ch
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 880 1180 880 {lab=qbch}
C {lab_pin.sym} 1180 880 0 0 {name=l_MP6ch_g sig_type=std_logic lab=qbch}
N 1260 850 1260 820 {lab=VDD}
C {lab_pin.sym} 1260 820 2 0 {name=l_MP6ch_t sig_type=std_logic lab=VDD}
N 1260 910 1260 940 {lab=qch}
C {lab_pin.sym} 1260 940 2 0 {name=l_MP6ch_b sig_type=std_logic lab=qch}
N 1260 880 1300 880 {lab=VDD}
C {lab_pin.sym} 1300 880 2 0 {name=l_MP6ch_bulk sig_type=std_logic lab=VDD}
T {long weak keeper, loses to writes} 1180 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 880 0 0 {name=MN7ch
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1600 880 1560 880 {lab=qch}
C {lab_pin.sym} 1560 880 0 0 {name=l_MN7ch_g sig_type=std_logic lab=qch}
N 1640 850 1640 820 {lab=qbch}
C {lab_pin.sym} 1640 820 2 0 {name=l_MN7ch_t sig_type=std_logic lab=qbch}
N 1640 910 1640 940 {lab=VSS}
C {lab_pin.sym} 1640 940 2 0 {name=l_MN7ch_b sig_type=std_logic lab=VSS}
N 1640 880 1680 880 {lab=VSS}
C {lab_pin.sym} 1680 880 2 0 {name=l_MN7ch_bulk sig_type=std_logic lab=VSS}
T {long weak keeper, loses to writes} 1560 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 880 0 0 {name=MP7ch
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1980 880 1940 880 {lab=qch}
C {lab_pin.sym} 1940 880 0 0 {name=l_MP7ch_g sig_type=std_logic lab=qch}
N 2020 850 2020 820 {lab=VDD}
C {lab_pin.sym} 2020 820 2 0 {name=l_MP7ch_t sig_type=std_logic lab=VDD}
N 2020 910 2020 940 {lab=qbch}
C {lab_pin.sym} 2020 940 2 0 {name=l_MP7ch_b sig_type=std_logic lab=qbch}
N 2020 880 2060 880 {lab=VDD}
C {lab_pin.sym} 2060 880 2 0 {name=l_MP7ch_bulk sig_type=std_logic lab=VDD}
T {long weak keeper, loses to writes} 1940 955 0 0 0.2 0.2 {}
T {Register POL, dynamic master and static slave} 0 1280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1400 0 0 {name=MN1pol
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 1400 40 1400 {lab=clkb}
C {lab_pin.sym} 40 1400 0 0 {name=l_MN1pol_g sig_type=std_logic lab=clkb}
N 120 1370 120 1340 {lab=mpol}
C {lab_pin.sym} 120 1340 2 0 {name=l_MN1pol_t sig_type=std_logic lab=mpol}
N 120 1430 120 1460 {lab=POL}
C {lab_pin.sym} 120 1460 2 0 {name=l_MN1pol_b sig_type=std_logic lab=POL}
N 120 1400 160 1400 {lab=VSS}
C {lab_pin.sym} 160 1400 2 0 {name=l_MN1pol_bulk sig_type=std_logic lab=VSS}
T {minimum, master has 5 ns} 40 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1400 0 0 {name=MP1pol
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 460 1400 420 1400 {lab=clkp}
C {lab_pin.sym} 420 1400 0 0 {name=l_MP1pol_g sig_type=std_logic lab=clkp}
N 500 1370 500 1340 {lab=POL}
C {lab_pin.sym} 500 1340 2 0 {name=l_MP1pol_t sig_type=std_logic lab=POL}
N 500 1430 500 1460 {lab=mpol}
C {lab_pin.sym} 500 1460 2 0 {name=l_MP1pol_b sig_type=std_logic lab=mpol}
N 500 1400 540 1400 {lab=VDD}
C {lab_pin.sym} 540 1400 2 0 {name=l_MP1pol_bulk sig_type=std_logic lab=VDD}
T {minimum, master has 5 ns} 420 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1400 0 0 {name=MN2pol
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 1400 800 1400 {lab=mpol}
C {lab_pin.sym} 800 1400 0 0 {name=l_MN2pol_g sig_type=std_logic lab=mpol}
N 880 1370 880 1340 {lab=mbpol}
C {lab_pin.sym} 880 1340 2 0 {name=l_MN2pol_t sig_type=std_logic lab=mbpol}
N 880 1430 880 1460 {lab=VSS}
C {lab_pin.sym} 880 1460 2 0 {name=l_MN2pol_b sig_type=std_logic lab=VSS}
N 880 1400 920 1400 {lab=VSS}
C {lab_pin.sym} 920 1400 2 0 {name=l_MN2pol_bulk sig_type=std_logic lab=VSS}
T {drives qb, matches mbb inverter} 800 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1400 0 0 {name=MP2pol
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 1400 1180 1400 {lab=mpol}
C {lab_pin.sym} 1180 1400 0 0 {name=l_MP2pol_g sig_type=std_logic lab=mpol}
N 1260 1370 1260 1340 {lab=VDD}
C {lab_pin.sym} 1260 1340 2 0 {name=l_MP2pol_t sig_type=std_logic lab=VDD}
N 1260 1430 1260 1460 {lab=mbpol}
C {lab_pin.sym} 1260 1460 2 0 {name=l_MP2pol_b sig_type=std_logic lab=mbpol}
N 1260 1400 1300 1400 {lab=VDD}
C {lab_pin.sym} 1300 1400 2 0 {name=l_MP2pol_bulk sig_type=std_logic lab=VDD}
T {drives qb, matches mbb inverter} 1180 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1400 0 0 {name=MN3pol
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1600 1400 1560 1400 {lab=mbpol}
C {lab_pin.sym} 1560 1400 0 0 {name=l_MN3pol_g sig_type=std_logic lab=mbpol}
N 1640 1370 1640 1340 {lab=mbbpol}
C {lab_pin.sym} 1640 1340 2 0 {name=l_MN3pol_t sig_type=std_logic lab=mbbpol}
N 1640 1430 1640 1460 {lab=VSS}
C {lab_pin.sym} 1640 1460 2 0 {name=l_MN3pol_b sig_type=std_logic lab=VSS}
N 1640 1400 1680 1400 {lab=VSS}
C {lab_pin.sym} 1680 1400 2 0 {name=l_MN3pol_bulk sig_type=std_logic lab=VSS}
T {writes slave through pass gate} 1560 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1400 0 0 {name=MP3pol
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1980 1400 1940 1400 {lab=mbpol}
C {lab_pin.sym} 1940 1400 0 0 {name=l_MP3pol_g sig_type=std_logic lab=mbpol}
N 2020 1370 2020 1340 {lab=VDD}
C {lab_pin.sym} 2020 1340 2 0 {name=l_MP3pol_t sig_type=std_logic lab=VDD}
N 2020 1430 2020 1460 {lab=mbbpol}
C {lab_pin.sym} 2020 1460 2 0 {name=l_MP3pol_b sig_type=std_logic lab=mbbpol}
N 2020 1400 2060 1400 {lab=VDD}
C {lab_pin.sym} 2060 1400 2 0 {name=l_MP3pol_bulk sig_type=std_logic lab=VDD}
T {writes slave through pass gate} 1940 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1400 0 0 {name=MN4pol
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2360 1400 2320 1400 {lab=clkp}
C {lab_pin.sym} 2320 1400 0 0 {name=l_MN4pol_g sig_type=std_logic lab=clkp}
N 2400 1370 2400 1340 {lab=qpol}
C {lab_pin.sym} 2400 1340 2 0 {name=l_MN4pol_t sig_type=std_logic lab=qpol}
N 2400 1430 2400 1460 {lab=mbbpol}
C {lab_pin.sym} 2400 1460 2 0 {name=l_MN4pol_b sig_type=std_logic lab=mbbpol}
N 2400 1400 2440 1400 {lab=VSS}
C {lab_pin.sym} 2440 1400 2 0 {name=l_MN4pol_bulk sig_type=std_logic lab=VSS}
T {slave write, on delay path} 2320 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 1400 0 0 {name=MP4pol
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2740 1400 2700 1400 {lab=clkb}
C {lab_pin.sym} 2700 1400 0 0 {name=l_MP4pol_g sig_type=std_logic lab=clkb}
N 2780 1370 2780 1340 {lab=mbbpol}
C {lab_pin.sym} 2780 1340 2 0 {name=l_MP4pol_t sig_type=std_logic lab=mbbpol}
N 2780 1430 2780 1460 {lab=qpol}
C {lab_pin.sym} 2780 1460 2 0 {name=l_MP4pol_b sig_type=std_logic lab=qpol}
N 2780 1400 2820 1400 {lab=VDD}
C {lab_pin.sym} 2820 1400 2 0 {name=l_MP4pol_bulk sig_type=std_logic lab=VDD}
T {slave write, on delay path} 2700 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1660 0 0 {name=MN5pol
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 1660 40 1660 {lab=clkp}
C {lab_pin.sym} 40 1660 0 0 {name=l_MN5pol_g sig_type=std_logic lab=clkp}
N 120 1630 120 1600 {lab=qbpol}
C {lab_pin.sym} 120 1600 2 0 {name=l_MN5pol_t sig_type=std_logic lab=qbpol}
N 120 1690 120 1720 {lab=mbpol}
C {lab_pin.sym} 120 1720 2 0 {name=l_MN5pol_b sig_type=std_logic lab=mbpol}
N 120 1660 160 1660 {lab=VSS}
C {lab_pin.sym} 160 1660 2 0 {name=l_MN5pol_bulk sig_type=std_logic lab=VSS}
T {slave write, on delay path} 40 1735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1660 0 0 {name=MP5pol
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 460 1660 420 1660 {lab=clkb}
C {lab_pin.sym} 420 1660 0 0 {name=l_MP5pol_g sig_type=std_logic lab=clkb}
N 500 1630 500 1600 {lab=mbpol}
C {lab_pin.sym} 500 1600 2 0 {name=l_MP5pol_t sig_type=std_logic lab=mbpol}
N 500 1690 500 1720 {lab=qbpol}
C {lab_pin.sym} 500 1720 2 0 {name=l_MP5pol_b sig_type=std_logic lab=qbpol}
N 500 1660 540 1660 {lab=VDD}
C {lab_pin.sym} 540 1660 2 0 {name=l_MP5pol_bulk sig_type=std_logic lab=VDD}
T {slave write, on delay path} 420 1735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1660 0 0 {name=MN6pol
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 1660 800 1660 {lab=qbpol}
C {lab_pin.sym} 800 1660 0 0 {name=l_MN6pol_g sig_type=std_logic lab=qbpol}
N 880 1630 880 1600 {lab=qpol}
C {lab_pin.sym} 880 1600 2 0 {name=l_MN6pol_t sig_type=std_logic lab=qpol}
N 880 1690 880 1720 {lab=VSS}
C {lab_pin.sym} 880 1720 2 0 {name=l_MN6pol_b sig_type=std_logic lab=VSS}
N 880 1660 920 1660 {lab=VSS}
C {lab_pin.sym} 920 1660 2 0 {name=l_MN6pol_bulk sig_type=std_logic lab=VSS}
T {long weak keeper, loses to writes} 800 1735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1660 0 0 {name=MP6pol
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 1660 1180 1660 {lab=qbpol}
C {lab_pin.sym} 1180 1660 0 0 {name=l_MP6pol_g sig_type=std_logic lab=qbpol}
N 1260 1630 1260 1600 {lab=VDD}
C {lab_pin.sym} 1260 1600 2 0 {name=l_MP6pol_t sig_type=std_logic lab=VDD}
N 1260 1690 1260 1720 {lab=qpol}
C {lab_pin.sym} 1260 1720 2 0 {name=l_MP6pol_b sig_type=std_logic lab=qpol}
N 1260 1660 1300 1660 {lab=VDD}
C {lab_pin.sym} 1300 1660 2 0 {name=l_MP6pol_bulk sig_type=std_logic lab=VDD}
T {long weak keeper, loses to writes} 1180 1735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1660 0 0 {name=MN7pol
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1600 1660 1560 1660 {lab=qpol}
C {lab_pin.sym} 1560 1660 0 0 {name=l_MN7pol_g sig_type=std_logic lab=qpol}
N 1640 1630 1640 1600 {lab=qbpol}
C {lab_pin.sym} 1640 1600 2 0 {name=l_MN7pol_t sig_type=std_logic lab=qbpol}
N 1640 1690 1640 1720 {lab=VSS}
C {lab_pin.sym} 1640 1720 2 0 {name=l_MN7pol_b sig_type=std_logic lab=VSS}
N 1640 1660 1680 1660 {lab=VSS}
C {lab_pin.sym} 1680 1660 2 0 {name=l_MN7pol_bulk sig_type=std_logic lab=VSS}
T {long weak keeper, loses to writes} 1560 1735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1660 0 0 {name=MP7pol
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1980 1660 1940 1660 {lab=qpol}
C {lab_pin.sym} 1940 1660 0 0 {name=l_MP7pol_g sig_type=std_logic lab=qpol}
N 2020 1630 2020 1600 {lab=VDD}
C {lab_pin.sym} 2020 1600 2 0 {name=l_MP7pol_t sig_type=std_logic lab=VDD}
N 2020 1690 2020 1720 {lab=qbpol}
C {lab_pin.sym} 2020 1720 2 0 {name=l_MP7pol_b sig_type=std_logic lab=qbpol}
N 2020 1660 2060 1660 {lab=VDD}
C {lab_pin.sym} 2060 1660 2 0 {name=l_MP7pol_bulk sig_type=std_logic lab=VDD}
T {long weak keeper, loses to writes} 1940 1735 0 0 0.2 0.2 {}
T {One-hot decode, make before break} 0 2060 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2180 0 0 {name=MPAGIP
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 80 2180 40 2180 {lab=qbch}
C {lab_pin.sym} 40 2180 0 0 {name=l_MPAGIP_g sig_type=std_logic lab=qbch}
N 120 2150 120 2120 {lab=VDD}
C {lab_pin.sym} 120 2120 2 0 {name=l_MPAGIP_t sig_type=std_logic lab=VDD}
N 120 2210 120 2240 {lab=xgip}
C {lab_pin.sym} 120 2240 2 0 {name=l_MPAGIP_b sig_type=std_logic lab=xgip}
N 120 2180 160 2180 {lab=VDD}
C {lab_pin.sym} 160 2180 2 0 {name=l_MPAGIP_bulk sig_type=std_logic lab=VDD}
T {wide series pair, fast rise} 40 2255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2180 0 0 {name=MPBGIP
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 460 2180 420 2180 {lab=qbpol}
C {lab_pin.sym} 420 2180 0 0 {name=l_MPBGIP_g sig_type=std_logic lab=qbpol}
N 500 2150 500 2120 {lab=xgip}
C {lab_pin.sym} 500 2120 2 0 {name=l_MPBGIP_t sig_type=std_logic lab=xgip}
N 500 2210 500 2240 {lab=GIP}
C {lab_pin.sym} 500 2240 2 0 {name=l_MPBGIP_b sig_type=std_logic lab=GIP}
N 500 2180 540 2180 {lab=VDD}
C {lab_pin.sym} 540 2180 2 0 {name=l_MPBGIP_bulk sig_type=std_logic lab=VDD}
T {wide series pair, fast rise} 420 2255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 2180 0 0 {name=MNAGIP
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 2180 800 2180 {lab=qbch}
C {lab_pin.sym} 800 2180 0 0 {name=l_MNAGIP_g sig_type=std_logic lab=qbch}
N 880 2150 880 2120 {lab=GIP}
C {lab_pin.sym} 880 2120 2 0 {name=l_MNAGIP_t sig_type=std_logic lab=GIP}
N 880 2210 880 2240 {lab=VSS}
C {lab_pin.sym} 880 2240 2 0 {name=l_MNAGIP_b sig_type=std_logic lab=VSS}
N 880 2180 920 2180 {lab=VSS}
C {lab_pin.sym} 920 2180 2 0 {name=l_MNAGIP_bulk sig_type=std_logic lab=VSS}
T {long weak N, late fall for overlap} 800 2255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2180 0 0 {name=MNBGIP
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 2180 1180 2180 {lab=qbpol}
C {lab_pin.sym} 1180 2180 0 0 {name=l_MNBGIP_g sig_type=std_logic lab=qbpol}
N 1260 2150 1260 2120 {lab=GIP}
C {lab_pin.sym} 1260 2120 2 0 {name=l_MNBGIP_t sig_type=std_logic lab=GIP}
N 1260 2210 1260 2240 {lab=VSS}
C {lab_pin.sym} 1260 2240 2 0 {name=l_MNBGIP_b sig_type=std_logic lab=VSS}
N 1260 2180 1300 2180 {lab=VSS}
C {lab_pin.sym} 1300 2180 2 0 {name=l_MNBGIP_bulk sig_type=std_logic lab=VSS}
T {long weak N, late fall for overlap} 1180 2255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 2180 0 0 {name=MPAGIN
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1600 2180 1560 2180 {lab=qpol}
C {lab_pin.sym} 1560 2180 0 0 {name=l_MPAGIN_g sig_type=std_logic lab=qpol}
N 1640 2150 1640 2120 {lab=VDD}
C {lab_pin.sym} 1640 2120 2 0 {name=l_MPAGIN_t sig_type=std_logic lab=VDD}
N 1640 2210 1640 2240 {lab=xgin}
C {lab_pin.sym} 1640 2240 2 0 {name=l_MPAGIN_b sig_type=std_logic lab=xgin}
N 1640 2180 1680 2180 {lab=VDD}
C {lab_pin.sym} 1680 2180 2 0 {name=l_MPAGIN_bulk sig_type=std_logic lab=VDD}
T {wide series pair, fast rise} 1560 2255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2180 0 0 {name=MPBGIN
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1980 2180 1940 2180 {lab=qbch}
C {lab_pin.sym} 1940 2180 0 0 {name=l_MPBGIN_g sig_type=std_logic lab=qbch}
N 2020 2150 2020 2120 {lab=xgin}
C {lab_pin.sym} 2020 2120 2 0 {name=l_MPBGIN_t sig_type=std_logic lab=xgin}
N 2020 2210 2020 2240 {lab=GIN}
C {lab_pin.sym} 2020 2240 2 0 {name=l_MPBGIN_b sig_type=std_logic lab=GIN}
N 2020 2180 2060 2180 {lab=VDD}
C {lab_pin.sym} 2060 2180 2 0 {name=l_MPBGIN_bulk sig_type=std_logic lab=VDD}
T {wide series pair, fast rise} 1940 2255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 2180 0 0 {name=MNAGIN
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2360 2180 2320 2180 {lab=qpol}
C {lab_pin.sym} 2320 2180 0 0 {name=l_MNAGIN_g sig_type=std_logic lab=qpol}
N 2400 2150 2400 2120 {lab=GIN}
C {lab_pin.sym} 2400 2120 2 0 {name=l_MNAGIN_t sig_type=std_logic lab=GIN}
N 2400 2210 2400 2240 {lab=VSS}
C {lab_pin.sym} 2400 2240 2 0 {name=l_MNAGIN_b sig_type=std_logic lab=VSS}
N 2400 2180 2440 2180 {lab=VSS}
C {lab_pin.sym} 2440 2180 2 0 {name=l_MNAGIN_bulk sig_type=std_logic lab=VSS}
T {long weak N, late fall for overlap} 2320 2255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 2180 0 0 {name=MNBGIN
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2740 2180 2700 2180 {lab=qbch}
C {lab_pin.sym} 2700 2180 0 0 {name=l_MNBGIN_g sig_type=std_logic lab=qbch}
N 2780 2150 2780 2120 {lab=GIN}
C {lab_pin.sym} 2780 2120 2 0 {name=l_MNBGIN_t sig_type=std_logic lab=GIN}
N 2780 2210 2780 2240 {lab=VSS}
C {lab_pin.sym} 2780 2240 2 0 {name=l_MNBGIN_b sig_type=std_logic lab=VSS}
N 2780 2180 2820 2180 {lab=VSS}
C {lab_pin.sym} 2820 2180 2 0 {name=l_MNBGIN_bulk sig_type=std_logic lab=VSS}
T {long weak N, late fall for overlap} 2700 2255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2440 0 0 {name=MPAGQP
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 80 2440 40 2440 {lab=qbpol}
C {lab_pin.sym} 40 2440 0 0 {name=l_MPAGQP_g sig_type=std_logic lab=qbpol}
N 120 2410 120 2380 {lab=VDD}
C {lab_pin.sym} 120 2380 2 0 {name=l_MPAGQP_t sig_type=std_logic lab=VDD}
N 120 2470 120 2500 {lab=xgqp}
C {lab_pin.sym} 120 2500 2 0 {name=l_MPAGQP_b sig_type=std_logic lab=xgqp}
N 120 2440 160 2440 {lab=VDD}
C {lab_pin.sym} 160 2440 2 0 {name=l_MPAGQP_bulk sig_type=std_logic lab=VDD}
T {wide series pair, fast rise} 40 2515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2440 0 0 {name=MPBGQP
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 460 2440 420 2440 {lab=qch}
C {lab_pin.sym} 420 2440 0 0 {name=l_MPBGQP_g sig_type=std_logic lab=qch}
N 500 2410 500 2380 {lab=xgqp}
C {lab_pin.sym} 500 2380 2 0 {name=l_MPBGQP_t sig_type=std_logic lab=xgqp}
N 500 2470 500 2500 {lab=GQP}
C {lab_pin.sym} 500 2500 2 0 {name=l_MPBGQP_b sig_type=std_logic lab=GQP}
N 500 2440 540 2440 {lab=VDD}
C {lab_pin.sym} 540 2440 2 0 {name=l_MPBGQP_bulk sig_type=std_logic lab=VDD}
T {wide series pair, fast rise} 420 2515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 2440 0 0 {name=MNAGQP
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 2440 800 2440 {lab=qbpol}
C {lab_pin.sym} 800 2440 0 0 {name=l_MNAGQP_g sig_type=std_logic lab=qbpol}
N 880 2410 880 2380 {lab=GQP}
C {lab_pin.sym} 880 2380 2 0 {name=l_MNAGQP_t sig_type=std_logic lab=GQP}
N 880 2470 880 2500 {lab=VSS}
C {lab_pin.sym} 880 2500 2 0 {name=l_MNAGQP_b sig_type=std_logic lab=VSS}
N 880 2440 920 2440 {lab=VSS}
C {lab_pin.sym} 920 2440 2 0 {name=l_MNAGQP_bulk sig_type=std_logic lab=VSS}
T {long weak N, late fall for overlap} 800 2515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2440 0 0 {name=MNBGQP
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 2440 1180 2440 {lab=qch}
C {lab_pin.sym} 1180 2440 0 0 {name=l_MNBGQP_g sig_type=std_logic lab=qch}
N 1260 2410 1260 2380 {lab=GQP}
C {lab_pin.sym} 1260 2380 2 0 {name=l_MNBGQP_t sig_type=std_logic lab=GQP}
N 1260 2470 1260 2500 {lab=VSS}
C {lab_pin.sym} 1260 2500 2 0 {name=l_MNBGQP_b sig_type=std_logic lab=VSS}
N 1260 2440 1300 2440 {lab=VSS}
C {lab_pin.sym} 1300 2440 2 0 {name=l_MNBGQP_bulk sig_type=std_logic lab=VSS}
T {long weak N, late fall for overlap} 1180 2515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 2440 0 0 {name=MPAGQN
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1600 2440 1560 2440 {lab=qch}
C {lab_pin.sym} 1560 2440 0 0 {name=l_MPAGQN_g sig_type=std_logic lab=qch}
N 1640 2410 1640 2380 {lab=VDD}
C {lab_pin.sym} 1640 2380 2 0 {name=l_MPAGQN_t sig_type=std_logic lab=VDD}
N 1640 2470 1640 2500 {lab=xgqn}
C {lab_pin.sym} 1640 2500 2 0 {name=l_MPAGQN_b sig_type=std_logic lab=xgqn}
N 1640 2440 1680 2440 {lab=VDD}
C {lab_pin.sym} 1680 2440 2 0 {name=l_MPAGQN_bulk sig_type=std_logic lab=VDD}
T {wide series pair, fast rise} 1560 2515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2440 0 0 {name=MPBGQN
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1980 2440 1940 2440 {lab=qpol}
C {lab_pin.sym} 1940 2440 0 0 {name=l_MPBGQN_g sig_type=std_logic lab=qpol}
N 2020 2410 2020 2380 {lab=xgqn}
C {lab_pin.sym} 2020 2380 2 0 {name=l_MPBGQN_t sig_type=std_logic lab=xgqn}
N 2020 2470 2020 2500 {lab=GQN}
C {lab_pin.sym} 2020 2500 2 0 {name=l_MPBGQN_b sig_type=std_logic lab=GQN}
N 2020 2440 2060 2440 {lab=VDD}
C {lab_pin.sym} 2060 2440 2 0 {name=l_MPBGQN_bulk sig_type=std_logic lab=VDD}
T {wide series pair, fast rise} 1940 2515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 2440 0 0 {name=MNAGQN
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2360 2440 2320 2440 {lab=qch}
C {lab_pin.sym} 2320 2440 0 0 {name=l_MNAGQN_g sig_type=std_logic lab=qch}
N 2400 2410 2400 2380 {lab=GQN}
C {lab_pin.sym} 2400 2380 2 0 {name=l_MNAGQN_t sig_type=std_logic lab=GQN}
N 2400 2470 2400 2500 {lab=VSS}
C {lab_pin.sym} 2400 2500 2 0 {name=l_MNAGQN_b sig_type=std_logic lab=VSS}
N 2400 2440 2440 2440 {lab=VSS}
C {lab_pin.sym} 2440 2440 2 0 {name=l_MNAGQN_bulk sig_type=std_logic lab=VSS}
T {long weak N, late fall for overlap} 2320 2515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 2440 0 0 {name=MNBGQN
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2740 2440 2700 2440 {lab=qpol}
C {lab_pin.sym} 2700 2440 0 0 {name=l_MNBGQN_g sig_type=std_logic lab=qpol}
N 2780 2410 2780 2380 {lab=GQN}
C {lab_pin.sym} 2780 2380 2 0 {name=l_MNBGQN_t sig_type=std_logic lab=GQN}
N 2780 2470 2780 2500 {lab=VSS}
C {lab_pin.sym} 2780 2500 2 0 {name=l_MNBGQN_b sig_type=std_logic lab=VSS}
N 2780 2440 2820 2440 {lab=VSS}
C {lab_pin.sym} 2820 2440 2 0 {name=l_MNBGQN_bulk sig_type=std_logic lab=VSS}
T {long weak N, late fall for overlap} 2700 2515 0 0 0.2 0.2 {}
