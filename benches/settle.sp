WADQ settling: full-scale steps through the drivers, clock gate, array and loads
.param vdd=1.2
.include ../spice/wadq_core.spice
.include settle_stimulus.inc
* The bridges would otherwise cut trtol to 1 and triple the time points
.option method=gear xtrtol=7 klu

Vdd vdd 0 {vdd}
Ibias ibias 0 40u
Rbias ibias 0 100Meg

* Static controls and trim code 16, each through a kit cell as in wadq; the clock goes straight to the drivers
Vhigh high 0 {vdd}
xbdrven drven high vdd 0 sg13g2_buf_1
xbrefen refen 0 vdd 0 sg13g2_buf_1
xbcmpclk cmpclk 0 vdd 0 sg13g2_buf_1
xbswap swap 0 vdd 0 sg13g2_buf_1
xbt4 t4 high vdd 0 sg13g2_buf_1
xbt0 t0 0 vdd 0 sg13g2_buf_1

* Cell selections from the controller's buffers, changing on the falling edge
xbch1 ch1_b ch1 vdd 0 sg13g2_buf_1
xbch2 ch2_b ch2 vdd 0 sg13g2_buf_1
xbpol0 pol0_b pol0 vdd 0 sg13g2_buf_1
xbpol1 pol1_b pol1 vdd 0 sg13g2_buf_1
xbpol2 pol2_b pol2 vdd 0 sg13g2_buf_1
xbpol3 pol3_b pol3 vdd 0 sg13g2_buf_1
xbpol4 pol4_b pol4 vdd 0 sg13g2_buf_1
xbpol5 pol5_b pol5 vdd 0 sg13g2_buf_1
xbpol6 pol6_b pol6 vdd 0 sg13g2_buf_1
xbpol7 pol7_b pol7 vdd 0 sg13g2_buf_1
xbpol8 pol8_b pol8 vdd 0 sg13g2_buf_1
xbpol9 pol9_b pol9 vdd 0 sg13g2_buf_1
xbpol10 pol10_b pol10 vdd 0 sg13g2_buf_1
xbpol11 pol11_b pol11 vdd 0 sg13g2_buf_1
xbpol12 pol12_b pol12 vdd 0 sg13g2_buf_1
xbpol13 pol13_b pol13 vdd 0 sg13g2_buf_1
xbpol14 pol14_b pol14 vdd 0 sg13g2_buf_1
xbpol15 pol15_b pol15 vdd 0 sg13g2_buf_1

xcore vdd 0 ibias tref clk drven refen cmpclk swap comp t0 t4 t0 t0 t0 t0 t0 t4 t0 t0 t0 t0
+ ch1_b ch2_b
+ pol0_b pol1_b pol2_b pol3_b pol4_b pol5_b pol6_b pol7_b pol8_b pol9_b pol10_b pol11_b pol12_b pol13_b pol14_b pol15_b
+ outip outin outqp outqn wadq_core
xload vdd 0 outip outin outqp outqn tref wadq_load
xcomp comp_out comp vdd 0 sg13g2_buf_1

* Replica of one load resistor for the LSB
xreplica vdd replica 0 rsil w=2.5e-6 l=358.7e-6 m=1 b=0
Ireplica replica 0 160u

.tran 0.2n {tstop}

.control
set num_threads=1
save v(clk) v(outip) v(outin) v(outqp) v(outqn) v(vdd) v(replica)
run
let load_ohms = (v(vdd)[0] - v(replica)[length(time) - 1]) / 160e-6
print load_ohms
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(clk) v(outip) v(outin) v(outqp) v(outqn)
.endc
.end
