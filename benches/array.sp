WADQ array: each cell of ring 1 in turn to OUTIP, trim at code 16
.param vdd=1.2
.param vout={vdd-0.3}
.param cell=0

Vdd vdd 0 {vdd}
Ibias ibias 0 40u
Rbias ibias 0 100Meg
xbias vdd 0 ibias vcas vbp vbpc wadq_bias
xtrim1 vdd 0 vbp vbpc 0 vdd 0 0 0 0 vg1 wadq_trimdac
xtrim2 vdd 0 vbp vbpc 0 vdd 0 0 0 0 vg2 wadq_trimdac

* Outputs held at the load's voltage
Vip outip 0 {vout}
Vin outin 0 {vout}
Vqp outqp 0 {vout}
Vqn outqn 0 {vout}

* Ring 1 to OUTIN except the cell under test, ring 2 to OUTQN
xarray vg1 vg2 vcas
+ g0ip g0in 0 0 g1ip g1in 0 0 g2ip g2in 0 0 g3ip g3in 0 0
+ g4ip g4in 0 0 g5ip g5in 0 0 g6ip g6in 0 0 g7ip g7in 0 0
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd
+ outip outin outqp outqn 0 wadq_array
Vg0ip g0ip 0 {cell==0 ? vdd : 0}
Vg0in g0in 0 {cell==0 ? 0 : vdd}
Vg1ip g1ip 0 {cell==1 ? vdd : 0}
Vg1in g1in 0 {cell==1 ? 0 : vdd}
Vg2ip g2ip 0 {cell==2 ? vdd : 0}
Vg2in g2in 0 {cell==2 ? 0 : vdd}
Vg3ip g3ip 0 {cell==3 ? vdd : 0}
Vg3in g3in 0 {cell==3 ? 0 : vdd}
Vg4ip g4ip 0 {cell==4 ? vdd : 0}
Vg4in g4in 0 {cell==4 ? 0 : vdd}
Vg5ip g5ip 0 {cell==5 ? vdd : 0}
Vg5in g5in 0 {cell==5 ? 0 : vdd}
Vg6ip g6ip 0 {cell==6 ? vdd : 0}
Vg6in g6in 0 {cell==6 ? 0 : vdd}
Vg7ip g7ip 0 {cell==7 ? vdd : 0}
Vg7in g7in 0 {cell==7 ? 0 : vdd}

.control
set num_threads=1
alterparam cell=0
reset
op
let cell_current_0 = -i(vip)
print cell_current_0
alterparam cell=1
reset
op
let cell_current_1 = -i(vip)
print cell_current_1
alterparam cell=2
reset
op
let cell_current_2 = -i(vip)
print cell_current_2
alterparam cell=3
reset
op
let cell_current_3 = -i(vip)
print cell_current_3
alterparam cell=4
reset
op
let cell_current_4 = -i(vip)
print cell_current_4
alterparam cell=5
reset
op
let cell_current_5 = -i(vip)
print cell_current_5
alterparam cell=6
reset
op
let cell_current_6 = -i(vip)
print cell_current_6
alterparam cell=7
reset
op
let cell_current_7 = -i(vip)
print cell_current_7
.endc
.end
