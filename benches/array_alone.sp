WADQ array alone: each of the sixteen cells in turn to OUTIP
.param vdd=1.2
.param vout={vdd-0.3}

Vdd vdd 0 {vdd}

* Ring references fed as the bias and trim feed them: 40 uA at code 16, 7.5 % more at code 31
Bring1 vdd vg1 I=40u*(1 + 0.075*v(code31)/{vdd})
Bring2 vdd vg2 I=40u*(1 + 0.075*v(code31)/{vdd})

* Cascode bias from a copy of the bias block's VCAS branch (MN3 and MN4 with its 10 uA)
Ivcas vdd vcas 10u
Xvcas_cascode vcas vcas vcas_source 0 sg13_lv_nmos w=10u l=1u ng=2
Xvcas_triode vcas_source vcas 0 0 sg13_lv_nmos w=1.6u l=2.5u ng=1

.include array_cells.inc
.end
