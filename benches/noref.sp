WADQ start-up with the 320 uA reference absent
.param vdd=1.2
.include ../spice/wadq.spice
.include whole_stimulus.inc
* The bridges would otherwise cut trtol to 1 and triple the time points. Without a reference
* OUTIP and TREF lie about 0.3 V apart at every decision, so the default reltol buys nothing here.
.option method=gear xtrtol=7 klu reltol=2e-3

* IP supply and bias; the reference input is left with its 100 MOhm alone
Vdd vdd 0 {vdd}
Ibias ibias 0 40u
Rbias ibias 0 100Meg
Rref tref 0 100Meg

xload vdd 0 outip outin outqp outqn tref wadq_load
xdut vdd 0 ibias tref clk rst_n en di3 di2 di1 di0 dq3 dq2 dq1 dq0 outip outin outqp outqn ready refen fault wadq

* Pin buffers on a bench supply
Vbench bench 0 {vdd}
xready ready_out ready bench 0 sg13g2_buf_1
xrefen refen_out refen bench 0 sg13g2_buf_1
xfault fault_out fault bench 0 sg13g2_buf_1

* Stop once READY has risen and the first samples have passed
.tran 1n {stream_from}

.control
set num_threads=1
save v(clk) v(en) v(ready) v(fault) v(tref) v(outip) v(xdut.cmpclk) v(xdut.swap) v(xdut.comp_b)
save v(xdut.h1) v(xdut.t1_4) v(xdut.t1_3) v(xdut.t1_2) v(xdut.t1_1) v(xdut.t1_0)
save v(xdut.h2) v(xdut.t2_4) v(xdut.t2_3) v(xdut.t2_2) v(xdut.t2_1) v(xdut.t2_0)
run
set wr_singlescale
set wr_vecnames
wrdata noref.txt v(clk) v(en) v(ready) v(fault) v(tref) v(outip) v(xdut.cmpclk) v(xdut.swap) v(xdut.comp_b) v(xdut.h1) v(xdut.t1_4) v(xdut.t1_3) v(xdut.t1_2) v(xdut.t1_1) v(xdut.t1_0) v(xdut.h2) v(xdut.t2_4) v(xdut.t2_3) v(xdut.t2_2) v(xdut.t2_1) v(xdut.t2_0)
.endc
.end
