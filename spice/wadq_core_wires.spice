* WADQ estimated wire loads

.subckt wadq_core_wires VSS OUTIP OUTIN OUTQP OUTQN TREF VG1 VG2 VCAS
+ G1_0IP G1_0IN G1_0QP G1_0QN G1_1IP G1_1IN G1_1QP G1_1QN G1_2IP G1_2IN G1_2QP G1_2QN G1_3IP G1_3IN G1_3QP G1_3QN G1_4IP G1_4IN G1_4QP G1_4QN G1_5IP G1_5IN G1_5QP G1_5QN G1_6IP G1_6IN G1_6QP G1_6QN G1_7IP G1_7IN G1_7QP G1_7QN
+ G2_0IP G2_0IN G2_0QP G2_0QN G2_1IP G2_1IN G2_1QP G2_1QN G2_2IP G2_2IN G2_2QP G2_2QN G2_3IP G2_3IN G2_3QP G2_3QN G2_4IP G2_4IN G2_4QP G2_4QN G2_5IP G2_5IN G2_5QP G2_5QN G2_6IP G2_6IN G2_6QP G2_6QN G2_7IP G2_7IN G2_7QP G2_7QN

* Output lines across the array to the loads, 100 um each
xwOUTIP OUTIP VSS cparasitic c=20f
xwOUTIN OUTIN VSS cparasitic c=20f
xwOUTQP OUTQP VSS cparasitic c=20f
xwOUTQN OUTQN VSS cparasitic c=20f
xwTREF TREF VSS cparasitic c=20f

* Ring nodes and cascode bias
xwVG1 VG1 VSS cparasitic c=10f
xwVG2 VG2 VSS cparasitic c=10f
xwVCAS VCAS VSS cparasitic c=15f

* Driver to switch gate, 15 um each
xwG1_0IP G1_0IP VSS cparasitic c=3f
xwG1_0IN G1_0IN VSS cparasitic c=3f
xwG1_0QP G1_0QP VSS cparasitic c=3f
xwG1_0QN G1_0QN VSS cparasitic c=3f
xwG1_1IP G1_1IP VSS cparasitic c=3f
xwG1_1IN G1_1IN VSS cparasitic c=3f
xwG1_1QP G1_1QP VSS cparasitic c=3f
xwG1_1QN G1_1QN VSS cparasitic c=3f
xwG1_2IP G1_2IP VSS cparasitic c=3f
xwG1_2IN G1_2IN VSS cparasitic c=3f
xwG1_2QP G1_2QP VSS cparasitic c=3f
xwG1_2QN G1_2QN VSS cparasitic c=3f
xwG1_3IP G1_3IP VSS cparasitic c=3f
xwG1_3IN G1_3IN VSS cparasitic c=3f
xwG1_3QP G1_3QP VSS cparasitic c=3f
xwG1_3QN G1_3QN VSS cparasitic c=3f
xwG1_4IP G1_4IP VSS cparasitic c=3f
xwG1_4IN G1_4IN VSS cparasitic c=3f
xwG1_4QP G1_4QP VSS cparasitic c=3f
xwG1_4QN G1_4QN VSS cparasitic c=3f
xwG1_5IP G1_5IP VSS cparasitic c=3f
xwG1_5IN G1_5IN VSS cparasitic c=3f
xwG1_5QP G1_5QP VSS cparasitic c=3f
xwG1_5QN G1_5QN VSS cparasitic c=3f
xwG1_6IP G1_6IP VSS cparasitic c=3f
xwG1_6IN G1_6IN VSS cparasitic c=3f
xwG1_6QP G1_6QP VSS cparasitic c=3f
xwG1_6QN G1_6QN VSS cparasitic c=3f
xwG1_7IP G1_7IP VSS cparasitic c=3f
xwG1_7IN G1_7IN VSS cparasitic c=3f
xwG1_7QP G1_7QP VSS cparasitic c=3f
xwG1_7QN G1_7QN VSS cparasitic c=3f
xwG2_0IP G2_0IP VSS cparasitic c=3f
xwG2_0IN G2_0IN VSS cparasitic c=3f
xwG2_0QP G2_0QP VSS cparasitic c=3f
xwG2_0QN G2_0QN VSS cparasitic c=3f
xwG2_1IP G2_1IP VSS cparasitic c=3f
xwG2_1IN G2_1IN VSS cparasitic c=3f
xwG2_1QP G2_1QP VSS cparasitic c=3f
xwG2_1QN G2_1QN VSS cparasitic c=3f
xwG2_2IP G2_2IP VSS cparasitic c=3f
xwG2_2IN G2_2IN VSS cparasitic c=3f
xwG2_2QP G2_2QP VSS cparasitic c=3f
xwG2_2QN G2_2QN VSS cparasitic c=3f
xwG2_3IP G2_3IP VSS cparasitic c=3f
xwG2_3IN G2_3IN VSS cparasitic c=3f
xwG2_3QP G2_3QP VSS cparasitic c=3f
xwG2_3QN G2_3QN VSS cparasitic c=3f
xwG2_4IP G2_4IP VSS cparasitic c=3f
xwG2_4IN G2_4IN VSS cparasitic c=3f
xwG2_4QP G2_4QP VSS cparasitic c=3f
xwG2_4QN G2_4QN VSS cparasitic c=3f
xwG2_5IP G2_5IP VSS cparasitic c=3f
xwG2_5IN G2_5IN VSS cparasitic c=3f
xwG2_5QP G2_5QP VSS cparasitic c=3f
xwG2_5QN G2_5QN VSS cparasitic c=3f
xwG2_6IP G2_6IP VSS cparasitic c=3f
xwG2_6IN G2_6IN VSS cparasitic c=3f
xwG2_6QP G2_6QP VSS cparasitic c=3f
xwG2_6QN G2_6QN VSS cparasitic c=3f
xwG2_7IP G2_7IP VSS cparasitic c=3f
xwG2_7IN G2_7IN VSS cparasitic c=3f
xwG2_7QP G2_7QP VSS cparasitic c=3f
xwG2_7QN G2_7QN VSS cparasitic c=3f
.ends wadq_core_wires

