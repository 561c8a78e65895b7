* WADQ array: the sixteen cells to OUTIP in turn

* Outputs held at the load's voltage
Vip outip 0 {vout}
Vqp outqp 0 {vout}
Vtref tref 0 {vout}

* OUTIN and OUTQN, where the idle cells go, also through loads sized as in wadq_load on supplies of
* their own. Their holds open below select = -0.5, where the loads alone set them.
Vin hold_in 0 {vout}
Sin hold_in outin select 0 hold
Vqn hold_qn 0 {vout}
Sqn hold_qn outqn select 0 hold
.model hold sw vt=-0.5 vh=0 ron=1 roff=1e12
Vload_in load_in 0 {vdd}
Xload_in load_in outin 0 rsil w=2.5e-6 l=358.7e-6 m=1 b=0
Vload_qn load_qn 0 {vdd}
Xload_qn load_qn outqn 0 rsil w=2.5e-6 l=358.7e-6 m=1 b=0

* Idle cells of ring 1 on OUTIN, of ring 2 on OUTQN
xarray vg1 vg2 vcas
+ r1c0ip r1c0idle 0 0 r1c1ip r1c1idle 0 0 r1c2ip r1c2idle 0 0 r1c3ip r1c3idle 0 0
+ r1c4ip r1c4idle 0 0 r1c5ip r1c5idle 0 0 r1c6ip r1c6idle 0 0 r1c7ip r1c7idle 0 0
+ r2c0ip 0 0 r2c0idle r2c1ip 0 0 r2c1idle r2c2ip 0 0 r2c2idle r2c3ip 0 0 r2c3idle
+ r2c4ip 0 0 r2c4idle r2c5ip 0 0 r2c5idle r2c6ip 0 0 r2c6idle r2c7ip 0 0 r2c7idle
+ outip outin outqp outqn tref vdd 0 wadq_array

* Cell k is on OUTIP alone at select = k
* Each cell fades in as the one before fades out, so every point of the sweep starts from the last.
* An op for each cell took 1.6 s, because each one restarted with gmin stepping.
* A cell's second switch turns fully on before its first turns off. With both half on at once, the
* 0.13 um switches sent every step at ff_cold into gmin stepping (15 times, 108 s a run).
* Below select = 0 every cell is on its idle output, which is full scale there: trim code 31 at
* select = -2, code 16 from select = -1, with code31 driving the trim bits in between.
Vselect select 0 0
Bcode31 code31 0 V={vdd}*min(1, max(0, -1-v(select)))
Bgip_r1c0 r1c0ip 0 V={vdd}*min(1, max(0, 2-2*abs(v(select)-0)))
Bgidle_r1c0 r1c0idle 0 V={vdd}*min(1, 2*abs(v(select)-0))
Bgip_r1c1 r1c1ip 0 V={vdd}*min(1, max(0, 2-2*abs(v(select)-1)))
Bgidle_r1c1 r1c1idle 0 V={vdd}*min(1, 2*abs(v(select)-1))
Bgip_r1c2 r1c2ip 0 V={vdd}*min(1, max(0, 2-2*abs(v(select)-2)))
Bgidle_r1c2 r1c2idle 0 V={vdd}*min(1, 2*abs(v(select)-2))
Bgip_r1c3 r1c3ip 0 V={vdd}*min(1, max(0, 2-2*abs(v(select)-3)))
Bgidle_r1c3 r1c3idle 0 V={vdd}*min(1, 2*abs(v(select)-3))
Bgip_r1c4 r1c4ip 0 V={vdd}*min(1, max(0, 2-2*abs(v(select)-4)))
Bgidle_r1c4 r1c4idle 0 V={vdd}*min(1, 2*abs(v(select)-4))
Bgip_r1c5 r1c5ip 0 V={vdd}*min(1, max(0, 2-2*abs(v(select)-5)))
Bgidle_r1c5 r1c5idle 0 V={vdd}*min(1, 2*abs(v(select)-5))
Bgip_r1c6 r1c6ip 0 V={vdd}*min(1, max(0, 2-2*abs(v(select)-6)))
Bgidle_r1c6 r1c6idle 0 V={vdd}*min(1, 2*abs(v(select)-6))
Bgip_r1c7 r1c7ip 0 V={vdd}*min(1, max(0, 2-2*abs(v(select)-7)))
Bgidle_r1c7 r1c7idle 0 V={vdd}*min(1, 2*abs(v(select)-7))
Bgip_r2c0 r2c0ip 0 V={vdd}*min(1, max(0, 2-2*abs(v(select)-8)))
Bgidle_r2c0 r2c0idle 0 V={vdd}*min(1, 2*abs(v(select)-8))
Bgip_r2c1 r2c1ip 0 V={vdd}*min(1, max(0, 2-2*abs(v(select)-9)))
Bgidle_r2c1 r2c1idle 0 V={vdd}*min(1, 2*abs(v(select)-9))
Bgip_r2c2 r2c2ip 0 V={vdd}*min(1, max(0, 2-2*abs(v(select)-10)))
Bgidle_r2c2 r2c2idle 0 V={vdd}*min(1, 2*abs(v(select)-10))
Bgip_r2c3 r2c3ip 0 V={vdd}*min(1, max(0, 2-2*abs(v(select)-11)))
Bgidle_r2c3 r2c3idle 0 V={vdd}*min(1, 2*abs(v(select)-11))
Bgip_r2c4 r2c4ip 0 V={vdd}*min(1, max(0, 2-2*abs(v(select)-12)))
Bgidle_r2c4 r2c4idle 0 V={vdd}*min(1, 2*abs(v(select)-12))
Bgip_r2c5 r2c5ip 0 V={vdd}*min(1, max(0, 2-2*abs(v(select)-13)))
Bgidle_r2c5 r2c5idle 0 V={vdd}*min(1, 2*abs(v(select)-13))
Bgip_r2c6 r2c6ip 0 V={vdd}*min(1, max(0, 2-2*abs(v(select)-14)))
Bgidle_r2c6 r2c6idle 0 V={vdd}*min(1, 2*abs(v(select)-14))
Bgip_r2c7 r2c7ip 0 V={vdd}*min(1, max(0, 2-2*abs(v(select)-15)))
Bgidle_r2c7 r2c7idle 0 V={vdd}*min(1, 2*abs(v(select)-15))

.control
set num_threads=1
save i(vip)
dc vselect 0 15 0.25
let current = -i(vip)

* Read each cell at its own point
let position = 0
foreach cell r1c0 r1c1 r1c2 r1c3 r1c4 r1c5 r1c6 r1c7 r2c0 r2c1 r2c2 r2c3 r2c4 r2c5 r2c6 r2c7
  meas dc cell_current_$cell find current at=$&position
  let position = position + 1
end
.endc
