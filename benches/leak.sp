biorix leak: array standby current, word lines low, bitlines at the supply
.csparam vddc={vdd}

vdd vdd 0 {vdd}
vbitline bitline 0 {vdd}
vdrive vdrive 0 {vdd}

* word lines held low by kit buffers
vlow low 0 0
xdriver0 wl0 low vdrive 0 sg13g2_buf_1
xdriver1 wl1 low vdrive 0 sg13g2_buf_1
xdriver2 wl2 low vdrive 0 sg13g2_buf_1
xdriver3 wl3 low vdrive 0 sg13g2_buf_1
xdriver4 wl4 low vdrive 0 sg13g2_buf_1
xdriver5 wl5 low vdrive 0 sg13g2_buf_1
xdriver6 wl6 low vdrive 0 sg13g2_buf_1
xdriver7 wl7 low vdrive 0 sg13g2_buf_1
xdriver8 wl8 low vdrive 0 sg13g2_buf_1
xdriver9 wl9 low vdrive 0 sg13g2_buf_1
xdriver10 wl10 low vdrive 0 sg13g2_buf_1
xdriver11 wl11 low vdrive 0 sg13g2_buf_1
xdriver12 wl12 low vdrive 0 sg13g2_buf_1
xdriver13 wl13 low vdrive 0 sg13g2_buf_1
xdriver14 wl14 low vdrive 0 sg13g2_buf_1
xdriver15 wl15 low vdrive 0 sg13g2_buf_1

xarray bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline
+ bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 array

* a symmetric cell can settle at its trip point in the operating point, so every
* cell is started from a stored 1; leakage is the same for either value
.nodeset v(xarray.xcell_0_0.q)={vdd} v(xarray.xcell_0_1.q)={vdd} v(xarray.xcell_0_2.q)={vdd} v(xarray.xcell_0_3.q)={vdd} v(xarray.xcell_0_4.q)={vdd} v(xarray.xcell_0_5.q)={vdd} v(xarray.xcell_0_6.q)={vdd} v(xarray.xcell_0_7.q)={vdd} v(xarray.xcell_0_8.q)={vdd} v(xarray.xcell_0_9.q)={vdd} v(xarray.xcell_0_10.q)={vdd} v(xarray.xcell_0_11.q)={vdd} v(xarray.xcell_0_12.q)={vdd} v(xarray.xcell_0_13.q)={vdd} v(xarray.xcell_0_14.q)={vdd} v(xarray.xcell_0_15.q)={vdd}
.nodeset v(xarray.xcell_1_0.q)={vdd} v(xarray.xcell_1_1.q)={vdd} v(xarray.xcell_1_2.q)={vdd} v(xarray.xcell_1_3.q)={vdd} v(xarray.xcell_1_4.q)={vdd} v(xarray.xcell_1_5.q)={vdd} v(xarray.xcell_1_6.q)={vdd} v(xarray.xcell_1_7.q)={vdd} v(xarray.xcell_1_8.q)={vdd} v(xarray.xcell_1_9.q)={vdd} v(xarray.xcell_1_10.q)={vdd} v(xarray.xcell_1_11.q)={vdd} v(xarray.xcell_1_12.q)={vdd} v(xarray.xcell_1_13.q)={vdd} v(xarray.xcell_1_14.q)={vdd} v(xarray.xcell_1_15.q)={vdd}
.nodeset v(xarray.xcell_2_0.q)={vdd} v(xarray.xcell_2_1.q)={vdd} v(xarray.xcell_2_2.q)={vdd} v(xarray.xcell_2_3.q)={vdd} v(xarray.xcell_2_4.q)={vdd} v(xarray.xcell_2_5.q)={vdd} v(xarray.xcell_2_6.q)={vdd} v(xarray.xcell_2_7.q)={vdd} v(xarray.xcell_2_8.q)={vdd} v(xarray.xcell_2_9.q)={vdd} v(xarray.xcell_2_10.q)={vdd} v(xarray.xcell_2_11.q)={vdd} v(xarray.xcell_2_12.q)={vdd} v(xarray.xcell_2_13.q)={vdd} v(xarray.xcell_2_14.q)={vdd} v(xarray.xcell_2_15.q)={vdd}
.nodeset v(xarray.xcell_3_0.q)={vdd} v(xarray.xcell_3_1.q)={vdd} v(xarray.xcell_3_2.q)={vdd} v(xarray.xcell_3_3.q)={vdd} v(xarray.xcell_3_4.q)={vdd} v(xarray.xcell_3_5.q)={vdd} v(xarray.xcell_3_6.q)={vdd} v(xarray.xcell_3_7.q)={vdd} v(xarray.xcell_3_8.q)={vdd} v(xarray.xcell_3_9.q)={vdd} v(xarray.xcell_3_10.q)={vdd} v(xarray.xcell_3_11.q)={vdd} v(xarray.xcell_3_12.q)={vdd} v(xarray.xcell_3_13.q)={vdd} v(xarray.xcell_3_14.q)={vdd} v(xarray.xcell_3_15.q)={vdd}
.nodeset v(xarray.xcell_4_0.q)={vdd} v(xarray.xcell_4_1.q)={vdd} v(xarray.xcell_4_2.q)={vdd} v(xarray.xcell_4_3.q)={vdd} v(xarray.xcell_4_4.q)={vdd} v(xarray.xcell_4_5.q)={vdd} v(xarray.xcell_4_6.q)={vdd} v(xarray.xcell_4_7.q)={vdd} v(xarray.xcell_4_8.q)={vdd} v(xarray.xcell_4_9.q)={vdd} v(xarray.xcell_4_10.q)={vdd} v(xarray.xcell_4_11.q)={vdd} v(xarray.xcell_4_12.q)={vdd} v(xarray.xcell_4_13.q)={vdd} v(xarray.xcell_4_14.q)={vdd} v(xarray.xcell_4_15.q)={vdd}
.nodeset v(xarray.xcell_5_0.q)={vdd} v(xarray.xcell_5_1.q)={vdd} v(xarray.xcell_5_2.q)={vdd} v(xarray.xcell_5_3.q)={vdd} v(xarray.xcell_5_4.q)={vdd} v(xarray.xcell_5_5.q)={vdd} v(xarray.xcell_5_6.q)={vdd} v(xarray.xcell_5_7.q)={vdd} v(xarray.xcell_5_8.q)={vdd} v(xarray.xcell_5_9.q)={vdd} v(xarray.xcell_5_10.q)={vdd} v(xarray.xcell_5_11.q)={vdd} v(xarray.xcell_5_12.q)={vdd} v(xarray.xcell_5_13.q)={vdd} v(xarray.xcell_5_14.q)={vdd} v(xarray.xcell_5_15.q)={vdd}
.nodeset v(xarray.xcell_6_0.q)={vdd} v(xarray.xcell_6_1.q)={vdd} v(xarray.xcell_6_2.q)={vdd} v(xarray.xcell_6_3.q)={vdd} v(xarray.xcell_6_4.q)={vdd} v(xarray.xcell_6_5.q)={vdd} v(xarray.xcell_6_6.q)={vdd} v(xarray.xcell_6_7.q)={vdd} v(xarray.xcell_6_8.q)={vdd} v(xarray.xcell_6_9.q)={vdd} v(xarray.xcell_6_10.q)={vdd} v(xarray.xcell_6_11.q)={vdd} v(xarray.xcell_6_12.q)={vdd} v(xarray.xcell_6_13.q)={vdd} v(xarray.xcell_6_14.q)={vdd} v(xarray.xcell_6_15.q)={vdd}
.nodeset v(xarray.xcell_7_0.q)={vdd} v(xarray.xcell_7_1.q)={vdd} v(xarray.xcell_7_2.q)={vdd} v(xarray.xcell_7_3.q)={vdd} v(xarray.xcell_7_4.q)={vdd} v(xarray.xcell_7_5.q)={vdd} v(xarray.xcell_7_6.q)={vdd} v(xarray.xcell_7_7.q)={vdd} v(xarray.xcell_7_8.q)={vdd} v(xarray.xcell_7_9.q)={vdd} v(xarray.xcell_7_10.q)={vdd} v(xarray.xcell_7_11.q)={vdd} v(xarray.xcell_7_12.q)={vdd} v(xarray.xcell_7_13.q)={vdd} v(xarray.xcell_7_14.q)={vdd} v(xarray.xcell_7_15.q)={vdd}
.nodeset v(xarray.xcell_8_0.q)={vdd} v(xarray.xcell_8_1.q)={vdd} v(xarray.xcell_8_2.q)={vdd} v(xarray.xcell_8_3.q)={vdd} v(xarray.xcell_8_4.q)={vdd} v(xarray.xcell_8_5.q)={vdd} v(xarray.xcell_8_6.q)={vdd} v(xarray.xcell_8_7.q)={vdd} v(xarray.xcell_8_8.q)={vdd} v(xarray.xcell_8_9.q)={vdd} v(xarray.xcell_8_10.q)={vdd} v(xarray.xcell_8_11.q)={vdd} v(xarray.xcell_8_12.q)={vdd} v(xarray.xcell_8_13.q)={vdd} v(xarray.xcell_8_14.q)={vdd} v(xarray.xcell_8_15.q)={vdd}
.nodeset v(xarray.xcell_9_0.q)={vdd} v(xarray.xcell_9_1.q)={vdd} v(xarray.xcell_9_2.q)={vdd} v(xarray.xcell_9_3.q)={vdd} v(xarray.xcell_9_4.q)={vdd} v(xarray.xcell_9_5.q)={vdd} v(xarray.xcell_9_6.q)={vdd} v(xarray.xcell_9_7.q)={vdd} v(xarray.xcell_9_8.q)={vdd} v(xarray.xcell_9_9.q)={vdd} v(xarray.xcell_9_10.q)={vdd} v(xarray.xcell_9_11.q)={vdd} v(xarray.xcell_9_12.q)={vdd} v(xarray.xcell_9_13.q)={vdd} v(xarray.xcell_9_14.q)={vdd} v(xarray.xcell_9_15.q)={vdd}
.nodeset v(xarray.xcell_10_0.q)={vdd} v(xarray.xcell_10_1.q)={vdd} v(xarray.xcell_10_2.q)={vdd} v(xarray.xcell_10_3.q)={vdd} v(xarray.xcell_10_4.q)={vdd} v(xarray.xcell_10_5.q)={vdd} v(xarray.xcell_10_6.q)={vdd} v(xarray.xcell_10_7.q)={vdd} v(xarray.xcell_10_8.q)={vdd} v(xarray.xcell_10_9.q)={vdd} v(xarray.xcell_10_10.q)={vdd} v(xarray.xcell_10_11.q)={vdd} v(xarray.xcell_10_12.q)={vdd} v(xarray.xcell_10_13.q)={vdd} v(xarray.xcell_10_14.q)={vdd} v(xarray.xcell_10_15.q)={vdd}
.nodeset v(xarray.xcell_11_0.q)={vdd} v(xarray.xcell_11_1.q)={vdd} v(xarray.xcell_11_2.q)={vdd} v(xarray.xcell_11_3.q)={vdd} v(xarray.xcell_11_4.q)={vdd} v(xarray.xcell_11_5.q)={vdd} v(xarray.xcell_11_6.q)={vdd} v(xarray.xcell_11_7.q)={vdd} v(xarray.xcell_11_8.q)={vdd} v(xarray.xcell_11_9.q)={vdd} v(xarray.xcell_11_10.q)={vdd} v(xarray.xcell_11_11.q)={vdd} v(xarray.xcell_11_12.q)={vdd} v(xarray.xcell_11_13.q)={vdd} v(xarray.xcell_11_14.q)={vdd} v(xarray.xcell_11_15.q)={vdd}
.nodeset v(xarray.xcell_12_0.q)={vdd} v(xarray.xcell_12_1.q)={vdd} v(xarray.xcell_12_2.q)={vdd} v(xarray.xcell_12_3.q)={vdd} v(xarray.xcell_12_4.q)={vdd} v(xarray.xcell_12_5.q)={vdd} v(xarray.xcell_12_6.q)={vdd} v(xarray.xcell_12_7.q)={vdd} v(xarray.xcell_12_8.q)={vdd} v(xarray.xcell_12_9.q)={vdd} v(xarray.xcell_12_10.q)={vdd} v(xarray.xcell_12_11.q)={vdd} v(xarray.xcell_12_12.q)={vdd} v(xarray.xcell_12_13.q)={vdd} v(xarray.xcell_12_14.q)={vdd} v(xarray.xcell_12_15.q)={vdd}
.nodeset v(xarray.xcell_13_0.q)={vdd} v(xarray.xcell_13_1.q)={vdd} v(xarray.xcell_13_2.q)={vdd} v(xarray.xcell_13_3.q)={vdd} v(xarray.xcell_13_4.q)={vdd} v(xarray.xcell_13_5.q)={vdd} v(xarray.xcell_13_6.q)={vdd} v(xarray.xcell_13_7.q)={vdd} v(xarray.xcell_13_8.q)={vdd} v(xarray.xcell_13_9.q)={vdd} v(xarray.xcell_13_10.q)={vdd} v(xarray.xcell_13_11.q)={vdd} v(xarray.xcell_13_12.q)={vdd} v(xarray.xcell_13_13.q)={vdd} v(xarray.xcell_13_14.q)={vdd} v(xarray.xcell_13_15.q)={vdd}
.nodeset v(xarray.xcell_14_0.q)={vdd} v(xarray.xcell_14_1.q)={vdd} v(xarray.xcell_14_2.q)={vdd} v(xarray.xcell_14_3.q)={vdd} v(xarray.xcell_14_4.q)={vdd} v(xarray.xcell_14_5.q)={vdd} v(xarray.xcell_14_6.q)={vdd} v(xarray.xcell_14_7.q)={vdd} v(xarray.xcell_14_8.q)={vdd} v(xarray.xcell_14_9.q)={vdd} v(xarray.xcell_14_10.q)={vdd} v(xarray.xcell_14_11.q)={vdd} v(xarray.xcell_14_12.q)={vdd} v(xarray.xcell_14_13.q)={vdd} v(xarray.xcell_14_14.q)={vdd} v(xarray.xcell_14_15.q)={vdd}
.nodeset v(xarray.xcell_15_0.q)={vdd} v(xarray.xcell_15_1.q)={vdd} v(xarray.xcell_15_2.q)={vdd} v(xarray.xcell_15_3.q)={vdd} v(xarray.xcell_15_4.q)={vdd} v(xarray.xcell_15_5.q)={vdd} v(xarray.xcell_15_6.q)={vdd} v(xarray.xcell_15_7.q)={vdd} v(xarray.xcell_15_8.q)={vdd} v(xarray.xcell_15_9.q)={vdd} v(xarray.xcell_15_10.q)={vdd} v(xarray.xcell_15_11.q)={vdd} v(xarray.xcell_15_12.q)={vdd} v(xarray.xcell_15_13.q)={vdd} v(xarray.xcell_15_14.q)={vdd} v(xarray.xcell_15_15.q)={vdd}

.control
op

* every cell must hold its value
* The names are written out rather than built from row and column, since the
* sign-off renames only written names in an extracted array (xcell_0_0.q
* becomes xcell_0_0_q). qb is q with a b appended in either form.
let weakest = vddc
foreach stored xarray.xcell_0_0.q xarray.xcell_0_1.q xarray.xcell_0_2.q xarray.xcell_0_3.q xarray.xcell_0_4.q xarray.xcell_0_5.q xarray.xcell_0_6.q xarray.xcell_0_7.q xarray.xcell_0_8.q xarray.xcell_0_9.q xarray.xcell_0_10.q xarray.xcell_0_11.q xarray.xcell_0_12.q xarray.xcell_0_13.q xarray.xcell_0_14.q xarray.xcell_0_15.q
+ xarray.xcell_1_0.q xarray.xcell_1_1.q xarray.xcell_1_2.q xarray.xcell_1_3.q xarray.xcell_1_4.q xarray.xcell_1_5.q xarray.xcell_1_6.q xarray.xcell_1_7.q xarray.xcell_1_8.q xarray.xcell_1_9.q xarray.xcell_1_10.q xarray.xcell_1_11.q xarray.xcell_1_12.q xarray.xcell_1_13.q xarray.xcell_1_14.q xarray.xcell_1_15.q
+ xarray.xcell_2_0.q xarray.xcell_2_1.q xarray.xcell_2_2.q xarray.xcell_2_3.q xarray.xcell_2_4.q xarray.xcell_2_5.q xarray.xcell_2_6.q xarray.xcell_2_7.q xarray.xcell_2_8.q xarray.xcell_2_9.q xarray.xcell_2_10.q xarray.xcell_2_11.q xarray.xcell_2_12.q xarray.xcell_2_13.q xarray.xcell_2_14.q xarray.xcell_2_15.q
+ xarray.xcell_3_0.q xarray.xcell_3_1.q xarray.xcell_3_2.q xarray.xcell_3_3.q xarray.xcell_3_4.q xarray.xcell_3_5.q xarray.xcell_3_6.q xarray.xcell_3_7.q xarray.xcell_3_8.q xarray.xcell_3_9.q xarray.xcell_3_10.q xarray.xcell_3_11.q xarray.xcell_3_12.q xarray.xcell_3_13.q xarray.xcell_3_14.q xarray.xcell_3_15.q
+ xarray.xcell_4_0.q xarray.xcell_4_1.q xarray.xcell_4_2.q xarray.xcell_4_3.q xarray.xcell_4_4.q xarray.xcell_4_5.q xarray.xcell_4_6.q xarray.xcell_4_7.q xarray.xcell_4_8.q xarray.xcell_4_9.q xarray.xcell_4_10.q xarray.xcell_4_11.q xarray.xcell_4_12.q xarray.xcell_4_13.q xarray.xcell_4_14.q xarray.xcell_4_15.q
+ xarray.xcell_5_0.q xarray.xcell_5_1.q xarray.xcell_5_2.q xarray.xcell_5_3.q xarray.xcell_5_4.q xarray.xcell_5_5.q xarray.xcell_5_6.q xarray.xcell_5_7.q xarray.xcell_5_8.q xarray.xcell_5_9.q xarray.xcell_5_10.q xarray.xcell_5_11.q xarray.xcell_5_12.q xarray.xcell_5_13.q xarray.xcell_5_14.q xarray.xcell_5_15.q
+ xarray.xcell_6_0.q xarray.xcell_6_1.q xarray.xcell_6_2.q xarray.xcell_6_3.q xarray.xcell_6_4.q xarray.xcell_6_5.q xarray.xcell_6_6.q xarray.xcell_6_7.q xarray.xcell_6_8.q xarray.xcell_6_9.q xarray.xcell_6_10.q xarray.xcell_6_11.q xarray.xcell_6_12.q xarray.xcell_6_13.q xarray.xcell_6_14.q xarray.xcell_6_15.q
+ xarray.xcell_7_0.q xarray.xcell_7_1.q xarray.xcell_7_2.q xarray.xcell_7_3.q xarray.xcell_7_4.q xarray.xcell_7_5.q xarray.xcell_7_6.q xarray.xcell_7_7.q xarray.xcell_7_8.q xarray.xcell_7_9.q xarray.xcell_7_10.q xarray.xcell_7_11.q xarray.xcell_7_12.q xarray.xcell_7_13.q xarray.xcell_7_14.q xarray.xcell_7_15.q
+ xarray.xcell_8_0.q xarray.xcell_8_1.q xarray.xcell_8_2.q xarray.xcell_8_3.q xarray.xcell_8_4.q xarray.xcell_8_5.q xarray.xcell_8_6.q xarray.xcell_8_7.q xarray.xcell_8_8.q xarray.xcell_8_9.q xarray.xcell_8_10.q xarray.xcell_8_11.q xarray.xcell_8_12.q xarray.xcell_8_13.q xarray.xcell_8_14.q xarray.xcell_8_15.q
+ xarray.xcell_9_0.q xarray.xcell_9_1.q xarray.xcell_9_2.q xarray.xcell_9_3.q xarray.xcell_9_4.q xarray.xcell_9_5.q xarray.xcell_9_6.q xarray.xcell_9_7.q xarray.xcell_9_8.q xarray.xcell_9_9.q xarray.xcell_9_10.q xarray.xcell_9_11.q xarray.xcell_9_12.q xarray.xcell_9_13.q xarray.xcell_9_14.q xarray.xcell_9_15.q
+ xarray.xcell_10_0.q xarray.xcell_10_1.q xarray.xcell_10_2.q xarray.xcell_10_3.q xarray.xcell_10_4.q xarray.xcell_10_5.q xarray.xcell_10_6.q xarray.xcell_10_7.q xarray.xcell_10_8.q xarray.xcell_10_9.q xarray.xcell_10_10.q xarray.xcell_10_11.q xarray.xcell_10_12.q xarray.xcell_10_13.q xarray.xcell_10_14.q xarray.xcell_10_15.q
+ xarray.xcell_11_0.q xarray.xcell_11_1.q xarray.xcell_11_2.q xarray.xcell_11_3.q xarray.xcell_11_4.q xarray.xcell_11_5.q xarray.xcell_11_6.q xarray.xcell_11_7.q xarray.xcell_11_8.q xarray.xcell_11_9.q xarray.xcell_11_10.q xarray.xcell_11_11.q xarray.xcell_11_12.q xarray.xcell_11_13.q xarray.xcell_11_14.q xarray.xcell_11_15.q
+ xarray.xcell_12_0.q xarray.xcell_12_1.q xarray.xcell_12_2.q xarray.xcell_12_3.q xarray.xcell_12_4.q xarray.xcell_12_5.q xarray.xcell_12_6.q xarray.xcell_12_7.q xarray.xcell_12_8.q xarray.xcell_12_9.q xarray.xcell_12_10.q xarray.xcell_12_11.q xarray.xcell_12_12.q xarray.xcell_12_13.q xarray.xcell_12_14.q xarray.xcell_12_15.q
+ xarray.xcell_13_0.q xarray.xcell_13_1.q xarray.xcell_13_2.q xarray.xcell_13_3.q xarray.xcell_13_4.q xarray.xcell_13_5.q xarray.xcell_13_6.q xarray.xcell_13_7.q xarray.xcell_13_8.q xarray.xcell_13_9.q xarray.xcell_13_10.q xarray.xcell_13_11.q xarray.xcell_13_12.q xarray.xcell_13_13.q xarray.xcell_13_14.q xarray.xcell_13_15.q
+ xarray.xcell_14_0.q xarray.xcell_14_1.q xarray.xcell_14_2.q xarray.xcell_14_3.q xarray.xcell_14_4.q xarray.xcell_14_5.q xarray.xcell_14_6.q xarray.xcell_14_7.q xarray.xcell_14_8.q xarray.xcell_14_9.q xarray.xcell_14_10.q xarray.xcell_14_11.q xarray.xcell_14_12.q xarray.xcell_14_13.q xarray.xcell_14_14.q xarray.xcell_14_15.q
+ xarray.xcell_15_0.q xarray.xcell_15_1.q xarray.xcell_15_2.q xarray.xcell_15_3.q xarray.xcell_15_4.q xarray.xcell_15_5.q xarray.xcell_15_6.q xarray.xcell_15_7.q xarray.xcell_15_8.q xarray.xcell_15_9.q xarray.xcell_15_10.q xarray.xcell_15_11.q xarray.xcell_15_12.q xarray.xcell_15_13.q xarray.xcell_15_14.q xarray.xcell_15_15.q
  let held = v($stored) - v({$stored}b)
  if held < weakest
    let weakest = held
  end
end

let total = -i(vdd) - i(vbitline)
let per_bit = total / 256 * 1e9
if weakest > 0.8 * vddc
  echo "leak_na_per_bit = $&per_bit"
else
  echo "leak: a cell lost its value, weakest q - qb = $&weakest V"
end
.endc
.end
