* WADQ analog core

* Cell drivers and their gated clock
.subckt wadq_drivers VDD VSS CLK DRVEN
+ CH1 CH2
+ POL0 POL1 POL2 POL3 POL4 POL5 POL6 POL7 POL8 POL9 POL10 POL11 POL12 POL13 POL14 POL15
+ G1_0IP G1_0IN G1_0QP G1_0QN G1_1IP G1_1IN G1_1QP G1_1QN G1_2IP G1_2IN G1_2QP G1_2QN G1_3IP G1_3IN G1_3QP G1_3QN
+ G1_4IP G1_4IN G1_4QP G1_4QN G1_5IP G1_5IN G1_5QP G1_5QN G1_6IP G1_6IN G1_6QP G1_6QN G1_7IP G1_7IN G1_7QP G1_7QN
+ G2_0IP G2_0IN G2_0QP G2_0QN G2_1IP G2_1IN G2_1QP G2_1QN G2_2IP G2_2IN G2_2QP G2_2QN G2_3IP G2_3IN G2_3QP G2_3QN
+ G2_4IP G2_4IN G2_4QP G2_4QN G2_5IP G2_5IN G2_5QP G2_5QN G2_6IP G2_6IN G2_6QP G2_6QN G2_7IP G2_7IN G2_7QP G2_7QN

* Clock line to both ring drivers, each of which gates it with DRVEN
xwCLK CLK VSS cparasitic c=40f

* One driver for each ring, since a ring serves one channel at a time
xdrv1 VDD VSS CLK DRVEN CH1 POL0 POL1 POL2 POL3 POL4 POL5 POL6 POL7
+ G1_0IP G1_0IN G1_0QP G1_0QN G1_1IP G1_1IN G1_1QP G1_1QN G1_2IP G1_2IN G1_2QP G1_2QN G1_3IP G1_3IN G1_3QP G1_3QN G1_4IP G1_4IN G1_4QP G1_4QN G1_5IP G1_5IN G1_5QP G1_5QN G1_6IP G1_6IN G1_6QP G1_6QN G1_7IP G1_7IN G1_7QP G1_7QN wadq_driver
xdrv2 VDD VSS CLK DRVEN CH2 POL8 POL9 POL10 POL11 POL12 POL13 POL14 POL15
+ G2_0IP G2_0IN G2_0QP G2_0QN G2_1IP G2_1IN G2_1QP G2_1QN G2_2IP G2_2IN G2_2QP G2_2QN G2_3IP G2_3IN G2_3QP G2_3QN G2_4IP G2_4IN G2_4QP G2_4QN G2_5IP G2_5IN G2_5QP G2_5QN G2_6IP G2_6IN G2_6QP G2_6QN G2_7IP G2_7IN G2_7QP G2_7QN wadq_driver
.ends wadq_drivers

* Off input switches of one comparator input, sized as in wadq_comparator, with the inner side on
* VSS as the comparator's gate clamps hold it at rest. Only these load an output while the
* comparator rests, so the rest of a full copy is left out to save simulation time. Keep the sizes
* equal to the comparator's input switches.
.subckt wadq_comparator_input VDD VSS IN
xmn_straight VSS VSS IN VSS sg13_lv_nmos w=2u l=0.26u ng=1 m=1
xmp_straight VSS VDD IN VDD sg13_lv_pmos w=8u l=0.26u ng=2 m=1
xmn_crossed VSS VSS IN VSS sg13_lv_nmos w=2u l=0.26u ng=1 m=1
xmp_crossed VSS VDD IN VDD sg13_lv_pmos w=8u l=0.26u ng=2 m=1
.ends wadq_comparator_input

* Bias, trim, cells and comparator: all but the drivers
.subckt wadq_core_analog VDD VSS IBIAS TREF REFEN CMPCLK SWAP COMP
+ H1 T1_4 T1_3 T1_2 T1_1 T1_0 H2 T2_4 T2_3 T2_2 T2_1 T2_0
+ G1_0IP G1_0IN G1_0QP G1_0QN G1_1IP G1_1IN G1_1QP G1_1QN G1_2IP G1_2IN G1_2QP G1_2QN G1_3IP G1_3IN G1_3QP G1_3QN
+ G1_4IP G1_4IN G1_4QP G1_4QN G1_5IP G1_5IN G1_5QP G1_5QN G1_6IP G1_6IN G1_6QP G1_6QN G1_7IP G1_7IN G1_7QP G1_7QN
+ G2_0IP G2_0IN G2_0QP G2_0QN G2_1IP G2_1IN G2_1QP G2_1QN G2_2IP G2_2IN G2_2QP G2_2QN G2_3IP G2_3IN G2_3QP G2_3QN
+ G2_4IP G2_4IN G2_4QP G2_4QN G2_5IP G2_5IN G2_5QP G2_5QN G2_6IP G2_6IN G2_6QP G2_6QN G2_7IP G2_7IN G2_7QP G2_7QN
+ OUTIP OUTIN OUTQP OUTQN

* Bias and ring trim
xbias VDD VSS IBIAS VCAS VBP VBPC wadq_bias
xtrim1 VDD VSS VBP VBPC H1 T1_4 T1_3 T1_2 T1_1 T1_0 VG1 wadq_trimdac
xtrim2 VDD VSS VBP VBPC H2 T2_4 T2_3 T2_2 T2_1 T2_0 VG2 wadq_trimdac

* Current cells
xarray VG1 VG2 VCAS
+ G1_0IP G1_0IN G1_0QP G1_0QN G1_1IP G1_1IN G1_1QP G1_1QN
+ G1_2IP G1_2IN G1_2QP G1_2QN G1_3IP G1_3IN G1_3QP G1_3QN
+ G1_4IP G1_4IN G1_4QP G1_4QN G1_5IP G1_5IN G1_5QP G1_5QN
+ G1_6IP G1_6IN G1_6QP G1_6QN G1_7IP G1_7IN G1_7QP G1_7QN
+ G2_0IP G2_0IN G2_0QP G2_0QN G2_1IP G2_1IN G2_1QP G2_1QN
+ G2_2IP G2_2IN G2_2QP G2_2QN G2_3IP G2_3IN G2_3QP G2_3QN
+ G2_4IP G2_4IN G2_4QP G2_4QN G2_5IP G2_5IN G2_5QP G2_5QN
+ G2_6IP G2_6IN G2_6QP G2_6QN G2_7IP G2_7IN G2_7QP G2_7QN
+ OUTIP OUTIN OUTQP OUTQN TREF VDD VSS wadq_array

* Trim comparator, enabled by REFEN for the trim alone; the loads and Rref are the next stage, in wadq_load
xcmp VDD VSS REFEN CMPCLK SWAP OUTIP TREF COMP wadq_comparator
* The comparator's input switches on the other outputs, so that all four carry the same load
xcmpload_outin VDD VSS OUTIN wadq_comparator_input
xcmpload_outqp VDD VSS OUTQP wadq_comparator_input
xcmpload_outqn VDD VSS OUTQN wadq_comparator_input

.ends wadq_core_analog

.subckt wadq_core VDD VSS IBIAS TREF CLK DRVEN REFEN CMPCLK SWAP COMP H1 T1_4 T1_3 T1_2 T1_1 T1_0 H2 T2_4 T2_3 T2_2 T2_1 T2_0
+ CH1 CH2
+ POL0 POL1 POL2 POL3 POL4 POL5 POL6 POL7 POL8 POL9 POL10 POL11 POL12 POL13 POL14 POL15
+ OUTIP OUTIN OUTQP OUTQN
xdrivers VDD VSS CLK DRVEN
+ CH1 CH2
+ POL0 POL1 POL2 POL3 POL4 POL5 POL6 POL7 POL8 POL9 POL10 POL11 POL12 POL13 POL14 POL15
+ G1_0IP G1_0IN G1_0QP G1_0QN G1_1IP G1_1IN G1_1QP G1_1QN G1_2IP G1_2IN G1_2QP G1_2QN G1_3IP G1_3IN G1_3QP G1_3QN
+ G1_4IP G1_4IN G1_4QP G1_4QN G1_5IP G1_5IN G1_5QP G1_5QN G1_6IP G1_6IN G1_6QP G1_6QN G1_7IP G1_7IN G1_7QP G1_7QN
+ G2_0IP G2_0IN G2_0QP G2_0QN G2_1IP G2_1IN G2_1QP G2_1QN G2_2IP G2_2IN G2_2QP G2_2QN G2_3IP G2_3IN G2_3QP G2_3QN
+ G2_4IP G2_4IN G2_4QP G2_4QN G2_5IP G2_5IN G2_5QP G2_5QN G2_6IP G2_6IN G2_6QP G2_6QN G2_7IP G2_7IN G2_7QP G2_7QN wadq_drivers
xanalog VDD VSS IBIAS TREF REFEN CMPCLK SWAP COMP H1 T1_4 T1_3 T1_2 T1_1 T1_0 H2 T2_4 T2_3 T2_2 T2_1 T2_0
+ G1_0IP G1_0IN G1_0QP G1_0QN G1_1IP G1_1IN G1_1QP G1_1QN G1_2IP G1_2IN G1_2QP G1_2QN G1_3IP G1_3IN G1_3QP G1_3QN
+ G1_4IP G1_4IN G1_4QP G1_4QN G1_5IP G1_5IN G1_5QP G1_5QN G1_6IP G1_6IN G1_6QP G1_6QN G1_7IP G1_7IN G1_7QP G1_7QN
+ G2_0IP G2_0IN G2_0QP G2_0QN G2_1IP G2_1IN G2_1QP G2_1QN G2_2IP G2_2IN G2_2QP G2_2QN G2_3IP G2_3IN G2_3QP G2_3QN
+ G2_4IP G2_4IN G2_4QP G2_4QN G2_5IP G2_5IN G2_5QP G2_5QN G2_6IP G2_6IN G2_6QP G2_6QN G2_7IP G2_7IN G2_7QP G2_7QN
+ OUTIP OUTIN OUTQP OUTQN wadq_core_analog
.ends wadq_core
