* ------------------------------------------------------------------------------
* bor_npn.spice     npn13G2 pair, 1:8 common centroid
* ------------------------------------------------------------------------------
* Written by tools/arrays.py; edit that script, not this file.

.subckt bor_npn A QB VSS

* Self-heating is off: at 5 nA a device warms by microkelvins, and the
* thermal node stalls ngspice at zero current and in the cold.
* The dummy ring is drawn with every terminal on VSS and is not listed.

* Q1, centre unit
XQ1_1_1 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_1_2 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_1_3 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_1_4 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_1_5 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_2_1 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_2_2 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_2_3 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_2_4 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_2_5 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_3_1 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_3_2 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_3_3 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_3_4 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_3_5 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_4_1 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_4_2 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_4_3 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_4_4 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_4_5 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_5_1 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_5_2 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_5_3 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_5_4 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_5_5 A A VSS VSS npn13G2 Nx=1 selft=0

* Q2, unit 1
XQ2_1_1_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_1_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_1_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_1_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_1_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_2_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_2_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_2_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_2_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_2_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_3_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_3_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_3_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_3_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_3_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_4_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_4_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_4_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_4_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_4_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_5_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_5_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_5_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_5_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_1_5_5 QB QB VSS VSS npn13G2 Nx=1 selft=0

* Q2, unit 2
XQ2_2_1_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_1_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_1_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_1_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_1_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_2_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_2_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_2_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_2_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_2_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_3_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_3_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_3_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_3_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_3_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_4_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_4_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_4_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_4_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_4_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_5_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_5_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_5_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_5_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_2_5_5 QB QB VSS VSS npn13G2 Nx=1 selft=0

* Q2, unit 3
XQ2_3_1_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_1_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_1_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_1_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_1_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_2_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_2_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_2_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_2_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_2_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_3_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_3_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_3_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_3_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_3_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_4_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_4_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_4_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_4_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_4_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_5_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_5_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_5_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_5_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_3_5_5 QB QB VSS VSS npn13G2 Nx=1 selft=0

* Q2, unit 4
XQ2_4_1_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_1_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_1_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_1_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_1_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_2_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_2_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_2_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_2_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_2_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_3_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_3_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_3_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_3_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_3_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_4_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_4_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_4_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_4_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_4_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_5_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_5_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_5_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_5_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_4_5_5 QB QB VSS VSS npn13G2 Nx=1 selft=0

* Q2, unit 5
XQ2_5_1_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_1_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_1_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_1_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_1_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_2_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_2_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_2_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_2_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_2_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_3_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_3_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_3_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_3_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_3_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_4_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_4_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_4_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_4_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_4_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_5_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_5_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_5_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_5_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_5_5_5 QB QB VSS VSS npn13G2 Nx=1 selft=0

* Q2, unit 6
XQ2_6_1_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_1_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_1_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_1_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_1_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_2_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_2_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_2_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_2_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_2_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_3_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_3_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_3_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_3_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_3_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_4_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_4_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_4_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_4_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_4_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_5_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_5_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_5_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_5_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_6_5_5 QB QB VSS VSS npn13G2 Nx=1 selft=0

* Q2, unit 7
XQ2_7_1_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_1_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_1_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_1_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_1_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_2_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_2_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_2_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_2_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_2_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_3_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_3_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_3_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_3_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_3_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_4_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_4_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_4_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_4_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_4_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_5_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_5_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_5_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_5_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_7_5_5 QB QB VSS VSS npn13G2 Nx=1 selft=0

* Q2, unit 8
XQ2_8_1_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_1_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_1_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_1_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_1_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_2_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_2_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_2_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_2_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_2_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_3_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_3_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_3_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_3_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_3_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_4_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_4_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_4_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_4_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_4_5 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_5_1 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_5_2 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_5_3 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_5_4 QB QB VSS VSS npn13G2 Nx=1 selft=0
XQ2_8_5_5 QB QB VSS VSS npn13G2 Nx=1 selft=0

.ends bor_npn
