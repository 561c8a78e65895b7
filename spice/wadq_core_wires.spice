* WADQ estimated wire loads

* Floor plan of the array, until it is drawn and extracted
* Unit pitch 16 um across by 26 um high. Eleven sites a row: dummy, four units, ring reference,
* four units, dummy. Four rows: dummies, units A, units B, dummies, so 176 um by 104 um.
* Ring 1 sits at A1 B2 A3 B4 B6 A7 B8 A9 (cells 0 to 7) and ring 2 at B1 A2 B3 A4 A6 B7 A8 B9, so each
* ring's centroid is the centre site, where references R1 (row A) and R2 (row B) sit.
* The loads are placed above the array, the sixteen drivers in a row below it (two per column), and
* bias and trim DACs on its left.
* Every unit is drawn the same way round with its switches on top. The eight idle TREF units fill the
* top dummy row, drawn upside down so that their switch drains face row A's bus.

* Capacitance per um, from the kit's Magic extraction rules (aF/um2 area, aF/um fringe and sidewall)
* Each line counts area to the layer below, fringe on both edges at half weight (shaded by its
* neighbours) and sidewall to both neighbours at cap / (space + offset).
*   Metal3 bus, w 0.5 s 1.0 over Metal1:   11.6 + 31.4 + 2 x 39.5 = 0.122 fF/um
*   Metal4 strap, w 0.5 s 1.0 over Metal1:  7.0 + 29.1 + 2 x 49.3 = 0.135 fF/um
*   Metal2 gate line, w 0.2 s 1.0 over Metal1: 13.4 + 34.8 + 2 x 42.4 = 0.133 fF/um
*   drain tap from a switch up to its bus: 0.5 fF

.subckt wadq_core_wires VSS OUTIP OUTIN OUTQP OUTQN TREF VG1 VG2 VCAS
+ G1_0IP G1_0IN G1_0QP G1_0QN G1_1IP G1_1IN G1_1QP G1_1QN G1_2IP G1_2IN G1_2QP G1_2QN G1_3IP G1_3IN G1_3QP G1_3QN G1_4IP G1_4IN G1_4QP G1_4QN G1_5IP G1_5IN G1_5QP G1_5QN G1_6IP G1_6IN G1_6QP G1_6QN G1_7IP G1_7IN G1_7QP G1_7QN
+ G2_0IP G2_0IN G2_0QP G2_0QN G2_1IP G2_1IN G2_1QP G2_1QN G2_2IP G2_2IN G2_2QP G2_2QN G2_3IP G2_3IN G2_3QP G2_3QN G2_4IP G2_4IN G2_4QP G2_4QN G2_5IP G2_5IN G2_5QP G2_5QN G2_6IP G2_6IN G2_6QP G2_6QN G2_7IP G2_7IN G2_7QP G2_7QN

* Output buses
* Each unit row carries ten Metal3 tracks over its switches (VSS, OUTIP, TREF, VSS, OUTIN, VSS,
* OUTQP, VSS, OUTQN, VSS), 128 um from column 1 to column 9. Metal4 straps over the reference
* column join the rows and reach the loads, 62 um. OUTIP and OUTIN never run side by side.
* Per output: 256 um x 0.122 + 62 um x 0.135 + 16 taps = 47.5 fF.
xwOUTIN OUTIN VSS cparasitic c=47.5f
xwOUTQP OUTQP VSS cparasitic c=47.5f
xwOUTQN OUTQN VSS cparasitic c=47.5f

* OUTIP and its TREF dummy bus
* TREF runs beside OUTIP on the same tracks and straps, with 8 taps to the idle units in place of
* OUTIP's 16, so the two wires differ by 4 fF. Their sidewall over 256 um of bus and 62 um of
* strap is 13.2 fF, which is kept as coupling because both are comparator inputs during the trim.
xwOUTIP OUTIP VSS cparasitic c=34.4f
xwTREF TREF VSS cparasitic c=30.4f
xwOUTIP_TREF OUTIP TREF cparasitic c=13.2f

* Ring nodes and cascode bias
* Metal3 lines in the lower half of each unit row, 128 um a row and a 26 um jog, plus 98 um to the
* trim DAC or the bias on the left. VCAS also runs 154 um to the idle units in the top dummy row.
xwVG1 VG1 VSS cparasitic c=46.3f
xwVG2 VG2 VSS cparasitic c=46.3f
xwVCAS VCAS VSS cparasitic c=65.1f

* Driver to switch gate
* Vertical Metal2 lines from the driver row up each column, 60 um to a row B unit (8.0 fF) and
* 86 um to a row A unit (11.4 fF).
xwG1_0IP G1_0IP VSS cparasitic c=11.4f
xwG1_0IN G1_0IN VSS cparasitic c=11.4f
xwG1_0QP G1_0QP VSS cparasitic c=11.4f
xwG1_0QN G1_0QN VSS cparasitic c=11.4f
xwG1_1IP G1_1IP VSS cparasitic c=8.0f
xwG1_1IN G1_1IN VSS cparasitic c=8.0f
xwG1_1QP G1_1QP VSS cparasitic c=8.0f
xwG1_1QN G1_1QN VSS cparasitic c=8.0f
xwG1_2IP G1_2IP VSS cparasitic c=11.4f
xwG1_2IN G1_2IN VSS cparasitic c=11.4f
xwG1_2QP G1_2QP VSS cparasitic c=11.4f
xwG1_2QN G1_2QN VSS cparasitic c=11.4f
xwG1_3IP G1_3IP VSS cparasitic c=8.0f
xwG1_3IN G1_3IN VSS cparasitic c=8.0f
xwG1_3QP G1_3QP VSS cparasitic c=8.0f
xwG1_3QN G1_3QN VSS cparasitic c=8.0f
xwG1_4IP G1_4IP VSS cparasitic c=8.0f
xwG1_4IN G1_4IN VSS cparasitic c=8.0f
xwG1_4QP G1_4QP VSS cparasitic c=8.0f
xwG1_4QN G1_4QN VSS cparasitic c=8.0f
xwG1_5IP G1_5IP VSS cparasitic c=11.4f
xwG1_5IN G1_5IN VSS cparasitic c=11.4f
xwG1_5QP G1_5QP VSS cparasitic c=11.4f
xwG1_5QN G1_5QN VSS cparasitic c=11.4f
xwG1_6IP G1_6IP VSS cparasitic c=8.0f
xwG1_6IN G1_6IN VSS cparasitic c=8.0f
xwG1_6QP G1_6QP VSS cparasitic c=8.0f
xwG1_6QN G1_6QN VSS cparasitic c=8.0f
xwG1_7IP G1_7IP VSS cparasitic c=11.4f
xwG1_7IN G1_7IN VSS cparasitic c=11.4f
xwG1_7QP G1_7QP VSS cparasitic c=11.4f
xwG1_7QN G1_7QN VSS cparasitic c=11.4f
xwG2_0IP G2_0IP VSS cparasitic c=8.0f
xwG2_0IN G2_0IN VSS cparasitic c=8.0f
xwG2_0QP G2_0QP VSS cparasitic c=8.0f
xwG2_0QN G2_0QN VSS cparasitic c=8.0f
xwG2_1IP G2_1IP VSS cparasitic c=11.4f
xwG2_1IN G2_1IN VSS cparasitic c=11.4f
xwG2_1QP G2_1QP VSS cparasitic c=11.4f
xwG2_1QN G2_1QN VSS cparasitic c=11.4f
xwG2_2IP G2_2IP VSS cparasitic c=8.0f
xwG2_2IN G2_2IN VSS cparasitic c=8.0f
xwG2_2QP G2_2QP VSS cparasitic c=8.0f
xwG2_2QN G2_2QN VSS cparasitic c=8.0f
xwG2_3IP G2_3IP VSS cparasitic c=11.4f
xwG2_3IN G2_3IN VSS cparasitic c=11.4f
xwG2_3QP G2_3QP VSS cparasitic c=11.4f
xwG2_3QN G2_3QN VSS cparasitic c=11.4f
xwG2_4IP G2_4IP VSS cparasitic c=11.4f
xwG2_4IN G2_4IN VSS cparasitic c=11.4f
xwG2_4QP G2_4QP VSS cparasitic c=11.4f
xwG2_4QN G2_4QN VSS cparasitic c=11.4f
xwG2_5IP G2_5IP VSS cparasitic c=8.0f
xwG2_5IN G2_5IN VSS cparasitic c=8.0f
xwG2_5QP G2_5QP VSS cparasitic c=8.0f
xwG2_5QN G2_5QN VSS cparasitic c=8.0f
xwG2_6IP G2_6IP VSS cparasitic c=11.4f
xwG2_6IN G2_6IN VSS cparasitic c=11.4f
xwG2_6QP G2_6QP VSS cparasitic c=11.4f
xwG2_6QN G2_6QN VSS cparasitic c=11.4f
xwG2_7IP G2_7IP VSS cparasitic c=8.0f
xwG2_7IN G2_7IN VSS cparasitic c=8.0f
xwG2_7QP G2_7QP VSS cparasitic c=8.0f
xwG2_7QN G2_7QN VSS cparasitic c=8.0f
.ends wadq_core_wires
