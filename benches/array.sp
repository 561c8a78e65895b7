WADQ array: each of the sixteen cells in turn to OUTIP, trim at code 16
.param vdd=1.2
.param vout={vdd-0.3}

Vdd vdd 0 {vdd}
Ibias ibias 0 40u
Rbias ibias 0 100Meg
xbias vdd 0 ibias vcas vbp vbpc wadq_bias

* Trim at code 16, or at code 31 with code31 at the supply (array_cells.inc)
xtrim1 vdd 0 vbp vbpc 0 vdd code31 code31 code31 code31 vg1 wadq_trimdac
xtrim2 vdd 0 vbp vbpc 0 vdd code31 code31 code31 code31 vg2 wadq_trimdac

.include array_cells.inc
.end
