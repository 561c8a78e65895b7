WADQ array alone: each of the sixteen cells in turn to OUTIP
.param vdd=1.2
.param vout={vdd-0.3}

Vdd vdd 0 {vdd}

* Ring references fed as the bias and trim at code 16 feed them
Iring1 vdd vg1 40u
Iring2 vdd vg2 40u

* Hold the cascode bias 0.14 V above the ring node, as the bias block does (0.11 to 0.17 V over the corners)
Bvcas vcas 0 V=v(vg1)+0.14

.include array_cells.inc
.end
