WADQ start-up: trim from enable, then code 8 on I to show each ring's full scale
.param vdd=1.2
.include ../spice/wadq.spice
.include startup_stimulus.inc
* The bridges would otherwise cut trtol to 1 and triple the time points
.option method=gear xtrtol=7 klu

* Supply and bench references, each with 100 MOhm
Vdd vdd 0 {vdd}
Ibias ibias 0 40u
Rbias ibias 0 100Meg
Bref tref 0 I=320u*(0.5+0.5*tanh(40*(v(refen)-0.5*v(vdd))))
Rref tref 0 100Meg

xdut vdd 0 ibias tref clk rst_n en di3 di2 di1 di0 dq3 dq2 dq1 dq0 outip outin outqp outqn ready refen fault wadq

* Loads, with current probes on OUTIP and on Rref
xload vdd 0 outip_load outin outqp outqn tref_load wadq_load
Vprobe_outip outip_load outip 0
Vprobe_tref tref_load tref 0
xready ready_out ready vdd 0 sg13g2_buf_1
xrefen refen_out refen vdd 0 sg13g2_buf_1
xfault fault_out fault vdd 0 sg13g2_buf_1

.tran 1n {tstop}

.control
set num_threads=1
save v(clk) v(en) v(ready) v(fault) v(xdut.cmpclk) i(vprobe_outip) i(vprobe_tref)
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(clk) v(en) v(ready) v(fault) v(xdut.cmpclk) i(vprobe_outip) i(vprobe_tref)
.endc
.end
