WADQ whole circuit: start-up trim, each ring at full scale, then an fs/4 complex code stream
.param vdd=1.2
.include ../spice/wadq.spice
.include whole_stimulus.inc
* The bridges would otherwise cut trtol to 1 and triple the time points
.option method=gear xtrtol=7 klu

* IP supply and bench references, each with 100 MOhm
Vdd vdd 0 {vdd}
Ibias ibias 0 40u
Rbias ibias 0 100Meg
Bref tref 0 I=320u*(0.5+0.5*tanh(40*(v(refen)-0.5*v(vdd))))
Rref tref 0 100Meg

* Loads, with current probes on OUTIP and on Rref
xload vdd 0 outip_load outin outqp outqn tref_load wadq_load
Vprobe_outip outip_load outip 0
Vprobe_tref tref_load tref 0

xdut vdd 0 ibias tref clk rst_n en di3 di2 di1 di0 dq3 dq2 dq1 dq0 outip outin outqp outqn ready refen fault wadq

* Bench supply: the LSB replica and the pin buffers stay out of the IP's power
Vbench bench 0 {vdd}
xreplica bench replica 0 rsil w=2.5e-6 l=358.7e-6 m=1 b=0
Ireplica replica 0 160u
xready ready_out ready bench 0 sg13g2_buf_1
xrefen refen_out refen bench 0 sg13g2_buf_1
xfault fault_out fault bench 0 sg13g2_buf_1

.tran 1n {tstop}

.control
set num_threads=1
save v(clk) v(en) v(ready) v(fault) v(outip) v(outin) v(outqp) v(outqn) v(vdd) v(bench) v(replica) i(vdd)
save i(vprobe_outip) i(vprobe_tref) v(xdut.cmpclk) v(xdut.swap) v(xdut.comp) v(xdut.comp_b) v(xdut.ch1) v(xdut.ch2)
save v(xdut.h1) v(xdut.t1_4) v(xdut.t1_3) v(xdut.t1_2) v(xdut.t1_1) v(xdut.t1_0)
save v(xdut.h2) v(xdut.t2_4) v(xdut.t2_3) v(xdut.t2_2) v(xdut.t2_1) v(xdut.t2_0)
* Loosen reltol for the code stream alone, whose samples have 0.5 LSB of margin. The trim
* and the full-scale samples keep the default, because reltol=2e-3 moved every search code.
* At 5e-3 the four corners gave the same sample errors as at 2e-3, and the power at tt moved by 0.07 %.
stop when time > $&stream_from
run
option reltol=5e-3
delete all
resume

* IP supply power after READY
meas tran t_ready when v(ready)=0.6 rise=1
let power_from = t_ready + 20e-9
let power_to = time[length(time) - 1]
meas tran supply_current avg i(vdd) from=$&power_from to=$&power_to
let supply_power_mw = -1e3 * supply_current * v(vdd)[0]
let load_ohms = (v(bench)[0] - v(replica)[length(time) - 1]) / 160e-6
print supply_power_mw
print load_ohms
print power_from
print power_to

set wr_singlescale
set wr_vecnames
wrdata whole.txt v(clk) v(en) v(ready) v(fault) v(outip) v(outin) v(outqp) v(outqn) i(vprobe_outip) i(vprobe_tref) v(xdut.cmpclk) v(xdut.swap) v(xdut.comp) v(xdut.comp_b) v(xdut.ch1) v(xdut.ch2) v(xdut.h1) v(xdut.t1_4) v(xdut.t1_3) v(xdut.t1_2) v(xdut.t1_1) v(xdut.t1_0) v(xdut.h2) v(xdut.t2_4) v(xdut.t2_3) v(xdut.t2_2) v(xdut.t2_1) v(xdut.t2_0)
.endc
.end
