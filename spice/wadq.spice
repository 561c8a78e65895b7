* WADQ with its controller

.include wadq_core.spice

.subckt wadq VDD VSS IBIAS TREF CLK RST_N EN DI3 DI2 DI1 DI0 DQ3 DQ2 DQ1 DQ0
+ OUTIP OUTIN OUTQP OUTQN READY REFEN FAULT

* Input buffers
xbclk CLK_B CLK VDD VSS sg13g2_buf_2
xbrst RST_B RST_N VDD VSS sg13g2_buf_1
xben EN_B EN VDD VSS sg13g2_buf_1
xbdi0 DI0_B DI0 VDD VSS sg13g2_buf_1
xbdi1 DI1_B DI1 VDD VSS sg13g2_buf_1
xbdi2 DI2_B DI2 VDD VSS sg13g2_buf_1
xbdi3 DI3_B DI3 VDD VSS sg13g2_buf_1
xbdq0 DQ0_B DQ0 VDD VSS sg13g2_buf_1
xbdq1 DQ1_B DQ1 VDD VSS sg13g2_buf_1
xbdq2 DQ2_B DQ2 VDD VSS sg13g2_buf_1
xbdq3 DQ3_B DQ3 VDD VSS sg13g2_buf_1
xbcomp COMP_B COMP VDD VSS sg13g2_buf_1

* Controller, bits from the most significant down
* One threshold, because a time point between two thresholds gives an unknown, and the
* controller's negedge then fires twice on a clock edge (1 to X and X to 0)
.model wadq_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
* The bridge drives each output line inverted into a kit inverter, which has the output stage of a
* buffer with half its devices, so the controller's outputs keep their polarity and drive
.model wadq_dac dac_bridge out_low={vdd} out_high=0 t_rise=100p t_fall=100p
* A delay of 0.3 ns stands for the clock-to-output time of the synthesised registers
.model wadq_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wadq_ctrl.vvp"] delay=0.3n
aadc [COMP_B DQ3_B DQ2_B DQ1_B DQ0_B DI3_B DI2_B DI1_B DI0_B EN_B RST_B CLK_B]
+ [d_comp d_dq3 d_dq2 d_dq1 d_dq0 d_di3 d_di2 d_di1 d_di0 d_en d_rst d_clk] wadq_adc
actrl [d_comp d_dq3 d_dq2 d_dq1 d_dq0 d_di3 d_di2 d_di1 d_di0 d_en d_rst d_clk]
+ [d_pol8 d_pol7 d_pol6 d_pol5 d_pol4 d_pol3 d_pol2 d_pol1 d_pol0 d_ch15
+ d_ch14 d_ch13 d_ch12 d_ch11 d_ch10 d_ch9 d_ch8 d_ch7 d_ch6 d_ch5
+ d_ch4 d_ch3 d_ch2 d_ch1 d_ch0 d_fault d_ready d_refen d_drven d_swap
+ d_cmpclk d_h2 d_t2_4 d_t2_3 d_t2_2 d_t2_1 d_t2_0 d_h1 d_t1_4 d_t1_3
+ d_t1_2 d_t1_1 d_t1_0 d_pol15 d_pol14 d_pol13 d_pol12 d_pol11 d_pol10 d_pol9] wadq_ctrl_cosim
adac [d_pol8 d_pol7 d_pol6 d_pol5 d_pol4 d_pol3 d_pol2 d_pol1 d_pol0 d_ch8 d_ch0
+ d_fault d_ready d_refen d_drven d_swap d_cmpclk d_h2 d_t2_4 d_t2_3 d_t2_2 d_t2_1 d_t2_0 d_h1 d_t1_4 d_t1_3 d_t1_2 d_t1_1 d_t1_0 d_pol15 d_pol14 d_pol13 d_pol12 d_pol11 d_pol10 d_pol9]
+ [POL8_A POL7_A POL6_A POL5_A POL4_A POL3_A POL2_A POL1_A POL0_A CH8_A CH0_A
+ FAULT_A READY_A REFEN_A DRVEN_A SWAP_A CMPCLK_A H2_A T2_4_A T2_3_A T2_2_A T2_1_A T2_0_A H1_A T1_4_A T1_3_A T1_2_A T1_1_A T1_0_A POL15_A POL14_A POL13_A POL12_A POL11_A POL10_A POL9_A] wadq_dac

* Output inverters to the core and the pins
* A ring's CH bits are always equal, so bits 0 and 8 alone are bridged, as CH1 and CH2
xbch1 CH1 CH0_A VDD VSS sg13g2_inv_1
xbch2 CH2 CH8_A VDD VSS sg13g2_inv_1
xbpol8 POL8 POL8_A VDD VSS sg13g2_inv_1
xbpol7 POL7 POL7_A VDD VSS sg13g2_inv_1
xbpol6 POL6 POL6_A VDD VSS sg13g2_inv_1
xbpol5 POL5 POL5_A VDD VSS sg13g2_inv_1
xbpol4 POL4 POL4_A VDD VSS sg13g2_inv_1
xbpol3 POL3 POL3_A VDD VSS sg13g2_inv_1
xbpol2 POL2 POL2_A VDD VSS sg13g2_inv_1
xbpol1 POL1 POL1_A VDD VSS sg13g2_inv_1
xbpol0 POL0 POL0_A VDD VSS sg13g2_inv_1
xbswap SWAP SWAP_A VDD VSS sg13g2_inv_1
xbcmpclk CMPCLK CMPCLK_A VDD VSS sg13g2_inv_1
xbh2 H2 H2_A VDD VSS sg13g2_inv_1
xbt2_4 T2_4 T2_4_A VDD VSS sg13g2_inv_1
xbt2_3 T2_3 T2_3_A VDD VSS sg13g2_inv_1
xbt2_2 T2_2 T2_2_A VDD VSS sg13g2_inv_1
xbt2_1 T2_1 T2_1_A VDD VSS sg13g2_inv_1
xbt2_0 T2_0 T2_0_A VDD VSS sg13g2_inv_1
xbh1 H1 H1_A VDD VSS sg13g2_inv_1
xbt1_4 T1_4 T1_4_A VDD VSS sg13g2_inv_1
xbt1_3 T1_3 T1_3_A VDD VSS sg13g2_inv_1
xbt1_2 T1_2 T1_2_A VDD VSS sg13g2_inv_1
xbt1_1 T1_1 T1_1_A VDD VSS sg13g2_inv_1
xbt1_0 T1_0 T1_0_A VDD VSS sg13g2_inv_1
xbpol15 POL15 POL15_A VDD VSS sg13g2_inv_1
xbpol14 POL14 POL14_A VDD VSS sg13g2_inv_1
xbpol13 POL13 POL13_A VDD VSS sg13g2_inv_1
xbpol12 POL12 POL12_A VDD VSS sg13g2_inv_1
xbpol11 POL11 POL11_A VDD VSS sg13g2_inv_1
xbpol10 POL10 POL10_A VDD VSS sg13g2_inv_1
xbpol9 POL9 POL9_A VDD VSS sg13g2_inv_1
xbready READY READY_A VDD VSS sg13g2_inv_1
xbrefen REFEN REFEN_A VDD VSS sg13g2_inv_1
xbfault FAULT FAULT_A VDD VSS sg13g2_inv_1
xbdrven DRVEN DRVEN_A VDD VSS sg13g2_inv_1

* The drivers take the clock pin itself, to keep their clock path short
xcore VDD VSS IBIAS TREF CLK DRVEN REFEN CMPCLK SWAP COMP H1 T1_4 T1_3 T1_2 T1_1 T1_0 H2 T2_4 T2_3 T2_2 T2_1 T2_0
+ CH1 CH2
+ POL0 POL1 POL2 POL3 POL4 POL5 POL6 POL7 POL8 POL9 POL10 POL11 POL12 POL13 POL14 POL15
+ OUTIP OUTIN OUTQP OUTQN wadq_core
.ends wadq

