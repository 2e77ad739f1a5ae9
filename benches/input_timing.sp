biorix input_timing: setup and hold of every input flop at the macro's pins

.options method=trap reltol=1e-3 trtol=12 rshunt=1e12 gmin=1e-10 klu

.include spice/biorix.sp
.csparam vddc={vdd}

* data-edge times in ns, before the clock edge for setup and after it for hold
.param address_setup_rise=0.8 address_setup_fall=0.8 address_hold_fall=0.8 address_hold_rise=0.8
.param column_setup_rise=0.8 column_setup_fall=0.8 column_hold_fall=0.8 column_hold_rise=0.8
.param data_setup_rise=0.8 data_setup_fall=0.8 data_hold_fall=0.8 data_hold_rise=0.8
.param write_setup_rise=0.8 write_setup_fall=0.8 write_hold_fall=0.8 write_hold_rise=0.8
.param enable_setup_rise=0.8 enable_setup_fall=0.8 enable_hold_fall=0.8 enable_hold_rise=0.8

* supplies, the macro's own and the drivers'
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* clock edges at 5, 15, ... 75 ns. Each input captures 0 at 5 ns, takes the
* setup test of a rising edge at 15 ns, captures 1 at 25 ns, the setup test of
* a falling edge at 35 ns, 0 at 45 ns, the hold test of a falling edge at 55 ns
* (1 held), 1 at 65 ns and the hold test of a rising edge at 75 ns (0 held)
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xbuffer_clk clk clk_source vdrive 0 sg13g2_buf_4

* inputs through kit buffers, one source for each kind of input flop
vaddress address_source 0 pwl(0 0
+ {15n-address_setup_rise*1n} 0 {15.1n-address_setup_rise*1n} {vdd}
+ {35n-address_setup_fall*1n} {vdd} {35.1n-address_setup_fall*1n} 0
+ 53.5n 0 53.6n {vdd} {55n+address_hold_fall*1n} {vdd} {55.1n+address_hold_fall*1n} 0
+ 63.5n 0 63.6n {vdd} 73.5n {vdd} 73.6n 0
+ {75n+address_hold_rise*1n} 0 {75.1n+address_hold_rise*1n} {vdd})
xbuffer_a1 a1 address_source vdrive 0 sg13g2_buf_1
xbuffer_a2 a2 address_source vdrive 0 sg13g2_buf_1
xbuffer_a3 a3 address_source vdrive 0 sg13g2_buf_1
xbuffer_a4 a4 address_source vdrive 0 sg13g2_buf_1
vcolumn column_source 0 pwl(0 0
+ {15n-column_setup_rise*1n} 0 {15.1n-column_setup_rise*1n} {vdd}
+ {35n-column_setup_fall*1n} {vdd} {35.1n-column_setup_fall*1n} 0
+ 53.5n 0 53.6n {vdd} {55n+column_hold_fall*1n} {vdd} {55.1n+column_hold_fall*1n} 0
+ 63.5n 0 63.6n {vdd} 73.5n {vdd} 73.6n 0
+ {75n+column_hold_rise*1n} 0 {75.1n+column_hold_rise*1n} {vdd})
xbuffer_a0 a0 column_source vdrive 0 sg13g2_buf_1
vdata data_source 0 pwl(0 0
+ {15n-data_setup_rise*1n} 0 {15.1n-data_setup_rise*1n} {vdd}
+ {35n-data_setup_fall*1n} {vdd} {35.1n-data_setup_fall*1n} 0
+ 53.5n 0 53.6n {vdd} {55n+data_hold_fall*1n} {vdd} {55.1n+data_hold_fall*1n} 0
+ 63.5n 0 63.6n {vdd} 73.5n {vdd} 73.6n 0
+ {75n+data_hold_rise*1n} 0 {75.1n+data_hold_rise*1n} {vdd})
xbuffer_d0 d0 data_source vdrive 0 sg13g2_buf_1
xbuffer_d1 d1 data_source vdrive 0 sg13g2_buf_1
xbuffer_d2 d2 data_source vdrive 0 sg13g2_buf_1
xbuffer_d3 d3 data_source vdrive 0 sg13g2_buf_1
xbuffer_d4 d4 data_source vdrive 0 sg13g2_buf_1
xbuffer_d5 d5 data_source vdrive 0 sg13g2_buf_1
xbuffer_d6 d6 data_source vdrive 0 sg13g2_buf_1
xbuffer_d7 d7 data_source vdrive 0 sg13g2_buf_1
vwrite write_source 0 pwl(0 0
+ {15n-write_setup_rise*1n} 0 {15.1n-write_setup_rise*1n} {vdd}
+ {35n-write_setup_fall*1n} {vdd} {35.1n-write_setup_fall*1n} 0
+ 53.5n 0 53.6n {vdd} {55n+write_hold_fall*1n} {vdd} {55.1n+write_hold_fall*1n} 0
+ 63.5n 0 63.6n {vdd} 73.5n {vdd} 73.6n 0
+ {75n+write_hold_rise*1n} 0 {75.1n+write_hold_rise*1n} {vdd})
xbuffer_we we write_source vdrive 0 sg13g2_buf_1
venable enable_source 0 pwl(0 0
+ {15n-enable_setup_rise*1n} 0 {15.1n-enable_setup_rise*1n} {vdd}
+ {35n-enable_setup_fall*1n} {vdd} {35.1n-enable_setup_fall*1n} 0
+ 53.5n 0 53.6n {vdd} {55n+enable_hold_fall*1n} {vdd} {55.1n+enable_hold_fall*1n} 0
+ 63.5n 0 63.6n {vdd} 73.5n {vdd} 73.6n 0
+ {75n+enable_hold_rise*1n} 0 {75.1n+enable_hold_rise*1n} {vdd})
xbuffer_ce ce enable_source vdrive 0 sg13g2_buf_1
vmargin margin_source 0 0
xbuffer_margin margin margin_source vdrive 0 sg13g2_buf_1

* cells hold 0 at the start
* The cells take the extracted array's flat names, since signoff renames only
* in a cell that the deck instances itself
.ic v(xdut.xarray.xcell_0_0_q)=0 v(xdut.xarray.xcell_0_0_qb)={vdd} v(xdut.xarray.xcell_0_1_q)=0 v(xdut.xarray.xcell_0_1_qb)={vdd}
.ic v(xdut.xarray.xcell_0_2_q)=0 v(xdut.xarray.xcell_0_2_qb)={vdd} v(xdut.xarray.xcell_0_3_q)=0 v(xdut.xarray.xcell_0_3_qb)={vdd}
.ic v(xdut.xarray.xcell_0_4_q)=0 v(xdut.xarray.xcell_0_4_qb)={vdd} v(xdut.xarray.xcell_0_5_q)=0 v(xdut.xarray.xcell_0_5_qb)={vdd}
.ic v(xdut.xarray.xcell_0_6_q)=0 v(xdut.xarray.xcell_0_6_qb)={vdd} v(xdut.xarray.xcell_0_7_q)=0 v(xdut.xarray.xcell_0_7_qb)={vdd}
.ic v(xdut.xarray.xcell_0_8_q)=0 v(xdut.xarray.xcell_0_8_qb)={vdd} v(xdut.xarray.xcell_0_9_q)=0 v(xdut.xarray.xcell_0_9_qb)={vdd}
.ic v(xdut.xarray.xcell_0_10_q)=0 v(xdut.xarray.xcell_0_10_qb)={vdd} v(xdut.xarray.xcell_0_11_q)=0 v(xdut.xarray.xcell_0_11_qb)={vdd}
.ic v(xdut.xarray.xcell_0_12_q)=0 v(xdut.xarray.xcell_0_12_qb)={vdd} v(xdut.xarray.xcell_0_13_q)=0 v(xdut.xarray.xcell_0_13_qb)={vdd}
.ic v(xdut.xarray.xcell_0_14_q)=0 v(xdut.xarray.xcell_0_14_qb)={vdd} v(xdut.xarray.xcell_0_15_q)=0 v(xdut.xarray.xcell_0_15_qb)={vdd}
.ic v(xdut.xarray.xcell_1_0_q)=0 v(xdut.xarray.xcell_1_0_qb)={vdd} v(xdut.xarray.xcell_1_1_q)=0 v(xdut.xarray.xcell_1_1_qb)={vdd}
.ic v(xdut.xarray.xcell_1_2_q)=0 v(xdut.xarray.xcell_1_2_qb)={vdd} v(xdut.xarray.xcell_1_3_q)=0 v(xdut.xarray.xcell_1_3_qb)={vdd}
.ic v(xdut.xarray.xcell_1_4_q)=0 v(xdut.xarray.xcell_1_4_qb)={vdd} v(xdut.xarray.xcell_1_5_q)=0 v(xdut.xarray.xcell_1_5_qb)={vdd}
.ic v(xdut.xarray.xcell_1_6_q)=0 v(xdut.xarray.xcell_1_6_qb)={vdd} v(xdut.xarray.xcell_1_7_q)=0 v(xdut.xarray.xcell_1_7_qb)={vdd}
.ic v(xdut.xarray.xcell_1_8_q)=0 v(xdut.xarray.xcell_1_8_qb)={vdd} v(xdut.xarray.xcell_1_9_q)=0 v(xdut.xarray.xcell_1_9_qb)={vdd}
.ic v(xdut.xarray.xcell_1_10_q)=0 v(xdut.xarray.xcell_1_10_qb)={vdd} v(xdut.xarray.xcell_1_11_q)=0 v(xdut.xarray.xcell_1_11_qb)={vdd}
.ic v(xdut.xarray.xcell_1_12_q)=0 v(xdut.xarray.xcell_1_12_qb)={vdd} v(xdut.xarray.xcell_1_13_q)=0 v(xdut.xarray.xcell_1_13_qb)={vdd}
.ic v(xdut.xarray.xcell_1_14_q)=0 v(xdut.xarray.xcell_1_14_qb)={vdd} v(xdut.xarray.xcell_1_15_q)=0 v(xdut.xarray.xcell_1_15_qb)={vdd}
.ic v(xdut.xarray.xcell_2_0_q)=0 v(xdut.xarray.xcell_2_0_qb)={vdd} v(xdut.xarray.xcell_2_1_q)=0 v(xdut.xarray.xcell_2_1_qb)={vdd}
.ic v(xdut.xarray.xcell_2_2_q)=0 v(xdut.xarray.xcell_2_2_qb)={vdd} v(xdut.xarray.xcell_2_3_q)=0 v(xdut.xarray.xcell_2_3_qb)={vdd}
.ic v(xdut.xarray.xcell_2_4_q)=0 v(xdut.xarray.xcell_2_4_qb)={vdd} v(xdut.xarray.xcell_2_5_q)=0 v(xdut.xarray.xcell_2_5_qb)={vdd}
.ic v(xdut.xarray.xcell_2_6_q)=0 v(xdut.xarray.xcell_2_6_qb)={vdd} v(xdut.xarray.xcell_2_7_q)=0 v(xdut.xarray.xcell_2_7_qb)={vdd}
.ic v(xdut.xarray.xcell_2_8_q)=0 v(xdut.xarray.xcell_2_8_qb)={vdd} v(xdut.xarray.xcell_2_9_q)=0 v(xdut.xarray.xcell_2_9_qb)={vdd}
.ic v(xdut.xarray.xcell_2_10_q)=0 v(xdut.xarray.xcell_2_10_qb)={vdd} v(xdut.xarray.xcell_2_11_q)=0 v(xdut.xarray.xcell_2_11_qb)={vdd}
.ic v(xdut.xarray.xcell_2_12_q)=0 v(xdut.xarray.xcell_2_12_qb)={vdd} v(xdut.xarray.xcell_2_13_q)=0 v(xdut.xarray.xcell_2_13_qb)={vdd}
.ic v(xdut.xarray.xcell_2_14_q)=0 v(xdut.xarray.xcell_2_14_qb)={vdd} v(xdut.xarray.xcell_2_15_q)=0 v(xdut.xarray.xcell_2_15_qb)={vdd}
.ic v(xdut.xarray.xcell_3_0_q)=0 v(xdut.xarray.xcell_3_0_qb)={vdd} v(xdut.xarray.xcell_3_1_q)=0 v(xdut.xarray.xcell_3_1_qb)={vdd}
.ic v(xdut.xarray.xcell_3_2_q)=0 v(xdut.xarray.xcell_3_2_qb)={vdd} v(xdut.xarray.xcell_3_3_q)=0 v(xdut.xarray.xcell_3_3_qb)={vdd}
.ic v(xdut.xarray.xcell_3_4_q)=0 v(xdut.xarray.xcell_3_4_qb)={vdd} v(xdut.xarray.xcell_3_5_q)=0 v(xdut.xarray.xcell_3_5_qb)={vdd}
.ic v(xdut.xarray.xcell_3_6_q)=0 v(xdut.xarray.xcell_3_6_qb)={vdd} v(xdut.xarray.xcell_3_7_q)=0 v(xdut.xarray.xcell_3_7_qb)={vdd}
.ic v(xdut.xarray.xcell_3_8_q)=0 v(xdut.xarray.xcell_3_8_qb)={vdd} v(xdut.xarray.xcell_3_9_q)=0 v(xdut.xarray.xcell_3_9_qb)={vdd}
.ic v(xdut.xarray.xcell_3_10_q)=0 v(xdut.xarray.xcell_3_10_qb)={vdd} v(xdut.xarray.xcell_3_11_q)=0 v(xdut.xarray.xcell_3_11_qb)={vdd}
.ic v(xdut.xarray.xcell_3_12_q)=0 v(xdut.xarray.xcell_3_12_qb)={vdd} v(xdut.xarray.xcell_3_13_q)=0 v(xdut.xarray.xcell_3_13_qb)={vdd}
.ic v(xdut.xarray.xcell_3_14_q)=0 v(xdut.xarray.xcell_3_14_qb)={vdd} v(xdut.xarray.xcell_3_15_q)=0 v(xdut.xarray.xcell_3_15_qb)={vdd}
.ic v(xdut.xarray.xcell_4_0_q)=0 v(xdut.xarray.xcell_4_0_qb)={vdd} v(xdut.xarray.xcell_4_1_q)=0 v(xdut.xarray.xcell_4_1_qb)={vdd}
.ic v(xdut.xarray.xcell_4_2_q)=0 v(xdut.xarray.xcell_4_2_qb)={vdd} v(xdut.xarray.xcell_4_3_q)=0 v(xdut.xarray.xcell_4_3_qb)={vdd}
.ic v(xdut.xarray.xcell_4_4_q)=0 v(xdut.xarray.xcell_4_4_qb)={vdd} v(xdut.xarray.xcell_4_5_q)=0 v(xdut.xarray.xcell_4_5_qb)={vdd}
.ic v(xdut.xarray.xcell_4_6_q)=0 v(xdut.xarray.xcell_4_6_qb)={vdd} v(xdut.xarray.xcell_4_7_q)=0 v(xdut.xarray.xcell_4_7_qb)={vdd}
.ic v(xdut.xarray.xcell_4_8_q)=0 v(xdut.xarray.xcell_4_8_qb)={vdd} v(xdut.xarray.xcell_4_9_q)=0 v(xdut.xarray.xcell_4_9_qb)={vdd}
.ic v(xdut.xarray.xcell_4_10_q)=0 v(xdut.xarray.xcell_4_10_qb)={vdd} v(xdut.xarray.xcell_4_11_q)=0 v(xdut.xarray.xcell_4_11_qb)={vdd}
.ic v(xdut.xarray.xcell_4_12_q)=0 v(xdut.xarray.xcell_4_12_qb)={vdd} v(xdut.xarray.xcell_4_13_q)=0 v(xdut.xarray.xcell_4_13_qb)={vdd}
.ic v(xdut.xarray.xcell_4_14_q)=0 v(xdut.xarray.xcell_4_14_qb)={vdd} v(xdut.xarray.xcell_4_15_q)=0 v(xdut.xarray.xcell_4_15_qb)={vdd}
.ic v(xdut.xarray.xcell_5_0_q)=0 v(xdut.xarray.xcell_5_0_qb)={vdd} v(xdut.xarray.xcell_5_1_q)=0 v(xdut.xarray.xcell_5_1_qb)={vdd}
.ic v(xdut.xarray.xcell_5_2_q)=0 v(xdut.xarray.xcell_5_2_qb)={vdd} v(xdut.xarray.xcell_5_3_q)=0 v(xdut.xarray.xcell_5_3_qb)={vdd}
.ic v(xdut.xarray.xcell_5_4_q)=0 v(xdut.xarray.xcell_5_4_qb)={vdd} v(xdut.xarray.xcell_5_5_q)=0 v(xdut.xarray.xcell_5_5_qb)={vdd}
.ic v(xdut.xarray.xcell_5_6_q)=0 v(xdut.xarray.xcell_5_6_qb)={vdd} v(xdut.xarray.xcell_5_7_q)=0 v(xdut.xarray.xcell_5_7_qb)={vdd}
.ic v(xdut.xarray.xcell_5_8_q)=0 v(xdut.xarray.xcell_5_8_qb)={vdd} v(xdut.xarray.xcell_5_9_q)=0 v(xdut.xarray.xcell_5_9_qb)={vdd}
.ic v(xdut.xarray.xcell_5_10_q)=0 v(xdut.xarray.xcell_5_10_qb)={vdd} v(xdut.xarray.xcell_5_11_q)=0 v(xdut.xarray.xcell_5_11_qb)={vdd}
.ic v(xdut.xarray.xcell_5_12_q)=0 v(xdut.xarray.xcell_5_12_qb)={vdd} v(xdut.xarray.xcell_5_13_q)=0 v(xdut.xarray.xcell_5_13_qb)={vdd}
.ic v(xdut.xarray.xcell_5_14_q)=0 v(xdut.xarray.xcell_5_14_qb)={vdd} v(xdut.xarray.xcell_5_15_q)=0 v(xdut.xarray.xcell_5_15_qb)={vdd}
.ic v(xdut.xarray.xcell_6_0_q)=0 v(xdut.xarray.xcell_6_0_qb)={vdd} v(xdut.xarray.xcell_6_1_q)=0 v(xdut.xarray.xcell_6_1_qb)={vdd}
.ic v(xdut.xarray.xcell_6_2_q)=0 v(xdut.xarray.xcell_6_2_qb)={vdd} v(xdut.xarray.xcell_6_3_q)=0 v(xdut.xarray.xcell_6_3_qb)={vdd}
.ic v(xdut.xarray.xcell_6_4_q)=0 v(xdut.xarray.xcell_6_4_qb)={vdd} v(xdut.xarray.xcell_6_5_q)=0 v(xdut.xarray.xcell_6_5_qb)={vdd}
.ic v(xdut.xarray.xcell_6_6_q)=0 v(xdut.xarray.xcell_6_6_qb)={vdd} v(xdut.xarray.xcell_6_7_q)=0 v(xdut.xarray.xcell_6_7_qb)={vdd}
.ic v(xdut.xarray.xcell_6_8_q)=0 v(xdut.xarray.xcell_6_8_qb)={vdd} v(xdut.xarray.xcell_6_9_q)=0 v(xdut.xarray.xcell_6_9_qb)={vdd}
.ic v(xdut.xarray.xcell_6_10_q)=0 v(xdut.xarray.xcell_6_10_qb)={vdd} v(xdut.xarray.xcell_6_11_q)=0 v(xdut.xarray.xcell_6_11_qb)={vdd}
.ic v(xdut.xarray.xcell_6_12_q)=0 v(xdut.xarray.xcell_6_12_qb)={vdd} v(xdut.xarray.xcell_6_13_q)=0 v(xdut.xarray.xcell_6_13_qb)={vdd}
.ic v(xdut.xarray.xcell_6_14_q)=0 v(xdut.xarray.xcell_6_14_qb)={vdd} v(xdut.xarray.xcell_6_15_q)=0 v(xdut.xarray.xcell_6_15_qb)={vdd}
.ic v(xdut.xarray.xcell_7_0_q)=0 v(xdut.xarray.xcell_7_0_qb)={vdd} v(xdut.xarray.xcell_7_1_q)=0 v(xdut.xarray.xcell_7_1_qb)={vdd}
.ic v(xdut.xarray.xcell_7_2_q)=0 v(xdut.xarray.xcell_7_2_qb)={vdd} v(xdut.xarray.xcell_7_3_q)=0 v(xdut.xarray.xcell_7_3_qb)={vdd}
.ic v(xdut.xarray.xcell_7_4_q)=0 v(xdut.xarray.xcell_7_4_qb)={vdd} v(xdut.xarray.xcell_7_5_q)=0 v(xdut.xarray.xcell_7_5_qb)={vdd}
.ic v(xdut.xarray.xcell_7_6_q)=0 v(xdut.xarray.xcell_7_6_qb)={vdd} v(xdut.xarray.xcell_7_7_q)=0 v(xdut.xarray.xcell_7_7_qb)={vdd}
.ic v(xdut.xarray.xcell_7_8_q)=0 v(xdut.xarray.xcell_7_8_qb)={vdd} v(xdut.xarray.xcell_7_9_q)=0 v(xdut.xarray.xcell_7_9_qb)={vdd}
.ic v(xdut.xarray.xcell_7_10_q)=0 v(xdut.xarray.xcell_7_10_qb)={vdd} v(xdut.xarray.xcell_7_11_q)=0 v(xdut.xarray.xcell_7_11_qb)={vdd}
.ic v(xdut.xarray.xcell_7_12_q)=0 v(xdut.xarray.xcell_7_12_qb)={vdd} v(xdut.xarray.xcell_7_13_q)=0 v(xdut.xarray.xcell_7_13_qb)={vdd}
.ic v(xdut.xarray.xcell_7_14_q)=0 v(xdut.xarray.xcell_7_14_qb)={vdd} v(xdut.xarray.xcell_7_15_q)=0 v(xdut.xarray.xcell_7_15_qb)={vdd}
.ic v(xdut.xarray.xcell_8_0_q)=0 v(xdut.xarray.xcell_8_0_qb)={vdd} v(xdut.xarray.xcell_8_1_q)=0 v(xdut.xarray.xcell_8_1_qb)={vdd}
.ic v(xdut.xarray.xcell_8_2_q)=0 v(xdut.xarray.xcell_8_2_qb)={vdd} v(xdut.xarray.xcell_8_3_q)=0 v(xdut.xarray.xcell_8_3_qb)={vdd}
.ic v(xdut.xarray.xcell_8_4_q)=0 v(xdut.xarray.xcell_8_4_qb)={vdd} v(xdut.xarray.xcell_8_5_q)=0 v(xdut.xarray.xcell_8_5_qb)={vdd}
.ic v(xdut.xarray.xcell_8_6_q)=0 v(xdut.xarray.xcell_8_6_qb)={vdd} v(xdut.xarray.xcell_8_7_q)=0 v(xdut.xarray.xcell_8_7_qb)={vdd}
.ic v(xdut.xarray.xcell_8_8_q)=0 v(xdut.xarray.xcell_8_8_qb)={vdd} v(xdut.xarray.xcell_8_9_q)=0 v(xdut.xarray.xcell_8_9_qb)={vdd}
.ic v(xdut.xarray.xcell_8_10_q)=0 v(xdut.xarray.xcell_8_10_qb)={vdd} v(xdut.xarray.xcell_8_11_q)=0 v(xdut.xarray.xcell_8_11_qb)={vdd}
.ic v(xdut.xarray.xcell_8_12_q)=0 v(xdut.xarray.xcell_8_12_qb)={vdd} v(xdut.xarray.xcell_8_13_q)=0 v(xdut.xarray.xcell_8_13_qb)={vdd}
.ic v(xdut.xarray.xcell_8_14_q)=0 v(xdut.xarray.xcell_8_14_qb)={vdd} v(xdut.xarray.xcell_8_15_q)=0 v(xdut.xarray.xcell_8_15_qb)={vdd}
.ic v(xdut.xarray.xcell_9_0_q)=0 v(xdut.xarray.xcell_9_0_qb)={vdd} v(xdut.xarray.xcell_9_1_q)=0 v(xdut.xarray.xcell_9_1_qb)={vdd}
.ic v(xdut.xarray.xcell_9_2_q)=0 v(xdut.xarray.xcell_9_2_qb)={vdd} v(xdut.xarray.xcell_9_3_q)=0 v(xdut.xarray.xcell_9_3_qb)={vdd}
.ic v(xdut.xarray.xcell_9_4_q)=0 v(xdut.xarray.xcell_9_4_qb)={vdd} v(xdut.xarray.xcell_9_5_q)=0 v(xdut.xarray.xcell_9_5_qb)={vdd}
.ic v(xdut.xarray.xcell_9_6_q)=0 v(xdut.xarray.xcell_9_6_qb)={vdd} v(xdut.xarray.xcell_9_7_q)=0 v(xdut.xarray.xcell_9_7_qb)={vdd}
.ic v(xdut.xarray.xcell_9_8_q)=0 v(xdut.xarray.xcell_9_8_qb)={vdd} v(xdut.xarray.xcell_9_9_q)=0 v(xdut.xarray.xcell_9_9_qb)={vdd}
.ic v(xdut.xarray.xcell_9_10_q)=0 v(xdut.xarray.xcell_9_10_qb)={vdd} v(xdut.xarray.xcell_9_11_q)=0 v(xdut.xarray.xcell_9_11_qb)={vdd}
.ic v(xdut.xarray.xcell_9_12_q)=0 v(xdut.xarray.xcell_9_12_qb)={vdd} v(xdut.xarray.xcell_9_13_q)=0 v(xdut.xarray.xcell_9_13_qb)={vdd}
.ic v(xdut.xarray.xcell_9_14_q)=0 v(xdut.xarray.xcell_9_14_qb)={vdd} v(xdut.xarray.xcell_9_15_q)=0 v(xdut.xarray.xcell_9_15_qb)={vdd}
.ic v(xdut.xarray.xcell_10_0_q)=0 v(xdut.xarray.xcell_10_0_qb)={vdd} v(xdut.xarray.xcell_10_1_q)=0 v(xdut.xarray.xcell_10_1_qb)={vdd}
.ic v(xdut.xarray.xcell_10_2_q)=0 v(xdut.xarray.xcell_10_2_qb)={vdd} v(xdut.xarray.xcell_10_3_q)=0 v(xdut.xarray.xcell_10_3_qb)={vdd}
.ic v(xdut.xarray.xcell_10_4_q)=0 v(xdut.xarray.xcell_10_4_qb)={vdd} v(xdut.xarray.xcell_10_5_q)=0 v(xdut.xarray.xcell_10_5_qb)={vdd}
.ic v(xdut.xarray.xcell_10_6_q)=0 v(xdut.xarray.xcell_10_6_qb)={vdd} v(xdut.xarray.xcell_10_7_q)=0 v(xdut.xarray.xcell_10_7_qb)={vdd}
.ic v(xdut.xarray.xcell_10_8_q)=0 v(xdut.xarray.xcell_10_8_qb)={vdd} v(xdut.xarray.xcell_10_9_q)=0 v(xdut.xarray.xcell_10_9_qb)={vdd}
.ic v(xdut.xarray.xcell_10_10_q)=0 v(xdut.xarray.xcell_10_10_qb)={vdd} v(xdut.xarray.xcell_10_11_q)=0 v(xdut.xarray.xcell_10_11_qb)={vdd}
.ic v(xdut.xarray.xcell_10_12_q)=0 v(xdut.xarray.xcell_10_12_qb)={vdd} v(xdut.xarray.xcell_10_13_q)=0 v(xdut.xarray.xcell_10_13_qb)={vdd}
.ic v(xdut.xarray.xcell_10_14_q)=0 v(xdut.xarray.xcell_10_14_qb)={vdd} v(xdut.xarray.xcell_10_15_q)=0 v(xdut.xarray.xcell_10_15_qb)={vdd}
.ic v(xdut.xarray.xcell_11_0_q)=0 v(xdut.xarray.xcell_11_0_qb)={vdd} v(xdut.xarray.xcell_11_1_q)=0 v(xdut.xarray.xcell_11_1_qb)={vdd}
.ic v(xdut.xarray.xcell_11_2_q)=0 v(xdut.xarray.xcell_11_2_qb)={vdd} v(xdut.xarray.xcell_11_3_q)=0 v(xdut.xarray.xcell_11_3_qb)={vdd}
.ic v(xdut.xarray.xcell_11_4_q)=0 v(xdut.xarray.xcell_11_4_qb)={vdd} v(xdut.xarray.xcell_11_5_q)=0 v(xdut.xarray.xcell_11_5_qb)={vdd}
.ic v(xdut.xarray.xcell_11_6_q)=0 v(xdut.xarray.xcell_11_6_qb)={vdd} v(xdut.xarray.xcell_11_7_q)=0 v(xdut.xarray.xcell_11_7_qb)={vdd}
.ic v(xdut.xarray.xcell_11_8_q)=0 v(xdut.xarray.xcell_11_8_qb)={vdd} v(xdut.xarray.xcell_11_9_q)=0 v(xdut.xarray.xcell_11_9_qb)={vdd}
.ic v(xdut.xarray.xcell_11_10_q)=0 v(xdut.xarray.xcell_11_10_qb)={vdd} v(xdut.xarray.xcell_11_11_q)=0 v(xdut.xarray.xcell_11_11_qb)={vdd}
.ic v(xdut.xarray.xcell_11_12_q)=0 v(xdut.xarray.xcell_11_12_qb)={vdd} v(xdut.xarray.xcell_11_13_q)=0 v(xdut.xarray.xcell_11_13_qb)={vdd}
.ic v(xdut.xarray.xcell_11_14_q)=0 v(xdut.xarray.xcell_11_14_qb)={vdd} v(xdut.xarray.xcell_11_15_q)=0 v(xdut.xarray.xcell_11_15_qb)={vdd}
.ic v(xdut.xarray.xcell_12_0_q)=0 v(xdut.xarray.xcell_12_0_qb)={vdd} v(xdut.xarray.xcell_12_1_q)=0 v(xdut.xarray.xcell_12_1_qb)={vdd}
.ic v(xdut.xarray.xcell_12_2_q)=0 v(xdut.xarray.xcell_12_2_qb)={vdd} v(xdut.xarray.xcell_12_3_q)=0 v(xdut.xarray.xcell_12_3_qb)={vdd}
.ic v(xdut.xarray.xcell_12_4_q)=0 v(xdut.xarray.xcell_12_4_qb)={vdd} v(xdut.xarray.xcell_12_5_q)=0 v(xdut.xarray.xcell_12_5_qb)={vdd}
.ic v(xdut.xarray.xcell_12_6_q)=0 v(xdut.xarray.xcell_12_6_qb)={vdd} v(xdut.xarray.xcell_12_7_q)=0 v(xdut.xarray.xcell_12_7_qb)={vdd}
.ic v(xdut.xarray.xcell_12_8_q)=0 v(xdut.xarray.xcell_12_8_qb)={vdd} v(xdut.xarray.xcell_12_9_q)=0 v(xdut.xarray.xcell_12_9_qb)={vdd}
.ic v(xdut.xarray.xcell_12_10_q)=0 v(xdut.xarray.xcell_12_10_qb)={vdd} v(xdut.xarray.xcell_12_11_q)=0 v(xdut.xarray.xcell_12_11_qb)={vdd}
.ic v(xdut.xarray.xcell_12_12_q)=0 v(xdut.xarray.xcell_12_12_qb)={vdd} v(xdut.xarray.xcell_12_13_q)=0 v(xdut.xarray.xcell_12_13_qb)={vdd}
.ic v(xdut.xarray.xcell_12_14_q)=0 v(xdut.xarray.xcell_12_14_qb)={vdd} v(xdut.xarray.xcell_12_15_q)=0 v(xdut.xarray.xcell_12_15_qb)={vdd}
.ic v(xdut.xarray.xcell_13_0_q)=0 v(xdut.xarray.xcell_13_0_qb)={vdd} v(xdut.xarray.xcell_13_1_q)=0 v(xdut.xarray.xcell_13_1_qb)={vdd}
.ic v(xdut.xarray.xcell_13_2_q)=0 v(xdut.xarray.xcell_13_2_qb)={vdd} v(xdut.xarray.xcell_13_3_q)=0 v(xdut.xarray.xcell_13_3_qb)={vdd}
.ic v(xdut.xarray.xcell_13_4_q)=0 v(xdut.xarray.xcell_13_4_qb)={vdd} v(xdut.xarray.xcell_13_5_q)=0 v(xdut.xarray.xcell_13_5_qb)={vdd}
.ic v(xdut.xarray.xcell_13_6_q)=0 v(xdut.xarray.xcell_13_6_qb)={vdd} v(xdut.xarray.xcell_13_7_q)=0 v(xdut.xarray.xcell_13_7_qb)={vdd}
.ic v(xdut.xarray.xcell_13_8_q)=0 v(xdut.xarray.xcell_13_8_qb)={vdd} v(xdut.xarray.xcell_13_9_q)=0 v(xdut.xarray.xcell_13_9_qb)={vdd}
.ic v(xdut.xarray.xcell_13_10_q)=0 v(xdut.xarray.xcell_13_10_qb)={vdd} v(xdut.xarray.xcell_13_11_q)=0 v(xdut.xarray.xcell_13_11_qb)={vdd}
.ic v(xdut.xarray.xcell_13_12_q)=0 v(xdut.xarray.xcell_13_12_qb)={vdd} v(xdut.xarray.xcell_13_13_q)=0 v(xdut.xarray.xcell_13_13_qb)={vdd}
.ic v(xdut.xarray.xcell_13_14_q)=0 v(xdut.xarray.xcell_13_14_qb)={vdd} v(xdut.xarray.xcell_13_15_q)=0 v(xdut.xarray.xcell_13_15_qb)={vdd}
.ic v(xdut.xarray.xcell_14_0_q)=0 v(xdut.xarray.xcell_14_0_qb)={vdd} v(xdut.xarray.xcell_14_1_q)=0 v(xdut.xarray.xcell_14_1_qb)={vdd}
.ic v(xdut.xarray.xcell_14_2_q)=0 v(xdut.xarray.xcell_14_2_qb)={vdd} v(xdut.xarray.xcell_14_3_q)=0 v(xdut.xarray.xcell_14_3_qb)={vdd}
.ic v(xdut.xarray.xcell_14_4_q)=0 v(xdut.xarray.xcell_14_4_qb)={vdd} v(xdut.xarray.xcell_14_5_q)=0 v(xdut.xarray.xcell_14_5_qb)={vdd}
.ic v(xdut.xarray.xcell_14_6_q)=0 v(xdut.xarray.xcell_14_6_qb)={vdd} v(xdut.xarray.xcell_14_7_q)=0 v(xdut.xarray.xcell_14_7_qb)={vdd}
.ic v(xdut.xarray.xcell_14_8_q)=0 v(xdut.xarray.xcell_14_8_qb)={vdd} v(xdut.xarray.xcell_14_9_q)=0 v(xdut.xarray.xcell_14_9_qb)={vdd}
.ic v(xdut.xarray.xcell_14_10_q)=0 v(xdut.xarray.xcell_14_10_qb)={vdd} v(xdut.xarray.xcell_14_11_q)=0 v(xdut.xarray.xcell_14_11_qb)={vdd}
.ic v(xdut.xarray.xcell_14_12_q)=0 v(xdut.xarray.xcell_14_12_qb)={vdd} v(xdut.xarray.xcell_14_13_q)=0 v(xdut.xarray.xcell_14_13_qb)={vdd}
.ic v(xdut.xarray.xcell_14_14_q)=0 v(xdut.xarray.xcell_14_14_qb)={vdd} v(xdut.xarray.xcell_14_15_q)=0 v(xdut.xarray.xcell_14_15_qb)={vdd}
.ic v(xdut.xarray.xcell_15_0_q)=0 v(xdut.xarray.xcell_15_0_qb)={vdd} v(xdut.xarray.xcell_15_1_q)=0 v(xdut.xarray.xcell_15_1_qb)={vdd}
.ic v(xdut.xarray.xcell_15_2_q)=0 v(xdut.xarray.xcell_15_2_qb)={vdd} v(xdut.xarray.xcell_15_3_q)=0 v(xdut.xarray.xcell_15_3_qb)={vdd}
.ic v(xdut.xarray.xcell_15_4_q)=0 v(xdut.xarray.xcell_15_4_qb)={vdd} v(xdut.xarray.xcell_15_5_q)=0 v(xdut.xarray.xcell_15_5_qb)={vdd}
.ic v(xdut.xarray.xcell_15_6_q)=0 v(xdut.xarray.xcell_15_6_qb)={vdd} v(xdut.xarray.xcell_15_7_q)=0 v(xdut.xarray.xcell_15_7_qb)={vdd}
.ic v(xdut.xarray.xcell_15_8_q)=0 v(xdut.xarray.xcell_15_8_qb)={vdd} v(xdut.xarray.xcell_15_9_q)=0 v(xdut.xarray.xcell_15_9_qb)={vdd}
.ic v(xdut.xarray.xcell_15_10_q)=0 v(xdut.xarray.xcell_15_10_qb)={vdd} v(xdut.xarray.xcell_15_11_q)=0 v(xdut.xarray.xcell_15_11_qb)={vdd}
.ic v(xdut.xarray.xcell_15_12_q)=0 v(xdut.xarray.xcell_15_12_qb)={vdd} v(xdut.xarray.xcell_15_13_q)=0 v(xdut.xarray.xcell_15_13_qb)={vdd}
.ic v(xdut.xarray.xcell_15_14_q)=0 v(xdut.xarray.xcell_15_14_qb)={vdd} v(xdut.xarray.xcell_15_15_q)=0 v(xdut.xarray.xcell_15_15_qb)={vdd}

xdut clk ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 q4 q5 q6 q7 margin 0 vdd 0 biorix

* outputs loaded as in the read bench
xload0 load0 q0 vdrive 0 sg13g2_inv_1
cwire0 q0 0 10f
xload1 load1 q1 vdrive 0 sg13g2_inv_1
cwire1 q1 0 10f
xload2 load2 q2 vdrive 0 sg13g2_inv_1
cwire2 q2 0 10f
xload3 load3 q3 vdrive 0 sg13g2_inv_1
cwire3 q3 0 10f
xload4 load4 q4 vdrive 0 sg13g2_inv_1
cwire4 q4 0 10f
xload5 load5 q5 vdrive 0 sg13g2_inv_1
cwire5 q5 0 10f
xload6 load6 q6 vdrive 0 sg13g2_inv_1
cwire6 q6 0 10f
xload7 load7 q7 vdrive 0 sg13g2_inv_1
cwire7 q7 0 10f

.save v(clk) v(a1) v(a0) v(d0) v(we) v(ce)
+ v(xdut.xdecoder.a1q) v(xdut.xdecoder.a2q) v(xdut.xdecoder.a3q) v(xdut.xdecoder.a4q)
+ v(xdut.xcolumns.a0q) v(xdut.xcolumns.xslice0.dq) v(xdut.xcolumns.xslice1.dq)
+ v(xdut.xcolumns.xslice2.dq) v(xdut.xcolumns.xslice3.dq) v(xdut.xcolumns.xslice4.dq)
+ v(xdut.xcolumns.xslice5.dq) v(xdut.xcolumns.xslice6.dq) v(xdut.xcolumns.xslice7.dq)
+ v(xdut.weq) v(xdut.xtiming.ceq)
.tran 1.64n 82n

.control
let half = 0.5 * vddc
let high_level = 0.9 * vddc
let low_level = 0.1 * vddc

* Item 4 k + j is kind k (address, column, data, write, enable) under test j
* (setup of a rising edge, setup falling, hold falling, hold rising). Every
* value kept across runs is made here, before the first analysis.
let low = 0 * vector(20) - 0.4
let high = 0 * vector(20) + 0.8
let trial = 0 * vector(20)
let pass = 0 * vector(20)
let pin = 0 * vector(20)
let figure = 0 * vector(20)
let bracket = 0 * vector(20) + 1
let nominal = 0 * vector(60)
let settling = 0 * vector(60)
let edge = 0 * vector(4)
let valid = 1
let iteration = 0
let iterations = 9
let item = 0
let slot = 0
let flop = 0
let kind = 0
let test = 0
let value = 0
let ok = 0

* The first run holds every data edge 0.8 ns from the clock edge and gives
* each flop's nominal delay and settling time, the second holds it 0.4 ns on
* the wrong side, where every flop must fail, and seven bisections follow.
while valid and (iteration lt iterations)
  let item = 0
  foreach kind_name address column data write enable
    foreach test_name setup_rise setup_fall hold_fall hold_rise
      if iteration eq 0
        let trial[item] = high[item]
      else
        if iteration eq 1
          let trial[item] = low[item]
        else
          let trial[item] = 0.5 * (low[item] + high[item])
        end
      end
      let value = trial[item]
      alterparam {$kind_name}_{$test_name} = $&value
      let item = item + 1
    end
  end
  reset
  run

  * a run stopped by 'timestep too small' is run again with gear, as the read
  * bench does; the next reset brings back the deck's own options
  let reached = time[length(time) - 1]
  if reached lt 81.9e-9
    echo "input_timing: run $&iteration stopped at $&reached s, run again with method=gear reltol=1e-3 trtol=7"
    destroy all
    option method=gear reltol=1e-3 trtol=7
    run
    let reached = time[length(time) - 1]
  end
  if reached lt 81.9e-9
    echo "input_timing: run $&iteration stopped at $&reached s"
    let valid = 0
  end

  * clock edges at the pin
  let test = 0
  foreach start 14n 34n 54n 74n
    let edge_time = -1
    meas tran edge_time when v(clk)=$&half rise=1 td=$start
    let edge[test] = edge_time
    let valid = valid * (edge_time gt 0)
    let test = test + 1
  end

  * data edges at the pins, against the clock edge
  let kind = 0
  foreach node a1 a0 d0 we ce
    let slot = 4 * kind
    let pin_time = -1
    meas tran pin_time when v($node)=$&half rise=1 td=10n
    let pin[slot] = edge[0] - pin_time
    let valid = valid * (pin_time gt 0)
    let slot = slot + 1
    let pin_time = -1
    meas tran pin_time when v($node)=$&half fall=1 td=25n
    let pin[slot] = edge[1] - pin_time
    let valid = valid * (pin_time gt 0)
    let slot = slot + 1
    let pin_time = -1
    meas tran pin_time when v($node)=$&half fall=1 td=54n
    let pin[slot] = pin_time - edge[2]
    let valid = valid * (pin_time gt 0)
    let slot = slot + 1
    let pin_time = -1
    meas tran pin_time when v($node)=$&half rise=1 td=74n
    let pin[slot] = pin_time - edge[3]
    let valid = valid * (pin_time gt 0)
    let kind = kind + 1
  end

  * Each flop must hold its old value at the edge, cross half the supply within
  * 1.1 times its nominal delay, and be within 10 % of the new rail from 1.1
  * times its nominal settling time to the next edge. The write-enable flop
  * drives the wide nor gates of the replica, so its output settles slowly.
  let pass = 0 * vector(20) + 1
  let flop = 0
  foreach node xdut.xdecoder.a1q xdut.xdecoder.a2q xdut.xdecoder.a3q xdut.xdecoder.a4q
+ xdut.xcolumns.a0q xdut.xcolumns.xslice0.dq xdut.xcolumns.xslice1.dq xdut.xcolumns.xslice2.dq
+ xdut.xcolumns.xslice3.dq xdut.xcolumns.xslice4.dq xdut.xcolumns.xslice5.dq
+ xdut.xcolumns.xslice6.dq xdut.xcolumns.xslice7.dq xdut.weq xdut.xtiming.ceq
    let kind = (flop ge 4) + (flop ge 5) + (flop ge 13) + (flop ge 14)
    let test = 0
    while test lt 4
      let item = 4 * kind + test
      let slot = 4 * flop + test
      let at = edge[test]
      let finish = at + 9.5e-9 - 3e-9 * (test eq 3)
      let rising = (test eq 0) + (test eq 2)
      let cross = -1
      let settle = -1
      let level_before = -1
      let level_after = -1
      meas tran level_before find v($node) at=$&at
      if rising
        meas tran cross when v($node)=$&half rise=1 td=$&at
        meas tran settle when v($node)=$&high_level rise=1 td=$&at
      else
        meas tran cross when v($node)=$&half fall=1 td=$&at
        meas tran settle when v($node)=$&low_level fall=1 td=$&at
      end
      let delay = cross - at
      if iteration eq 0
        let nominal[slot] = delay
        let settling[slot] = settle - at
      end
      let start = at + 1.1 * settling[slot]
      if rising
        meas tran level_after min v($node) from=$&start to=$&finish
        let ok = (level_before lt low_level) * (level_before gt -0.1) * (level_after gt high_level)
      else
        meas tran level_after max v($node) from=$&start to=$&finish
        let ok = (level_before gt high_level) * (level_after lt low_level) * (level_after gt -0.1)
      end
      let ok = ok * (cross gt 0) * (settle gt 0) * (delay le 1.1 * nominal[slot])
      let pass[item] = pass[item] * ok
      let test = test + 1
    end
    let flop = flop + 1
  end

  * bracket and bisection
  let item = 0
  while item lt 20
    if iteration eq 0
      let valid = valid * pass[item]
      let figure[item] = pin[item]
    end
    if iteration eq 1
      let bracket[item] = 1 - pass[item]
    end
    if iteration ge 2
      if pass[item]
        let high[item] = trial[item]
        let figure[item] = pin[item]
      else
        let low[item] = trial[item]
      end
    end
    let item = item + 1
  end
  destroy all
  let iteration = iteration + 1
end

* figures, the pin-referred edge of the last passing run
let setup_worst = -10
let hold_worst = -10
let complete = valid
let item = 0
foreach kind_name address column data write enable
  foreach test_name setup_rise setup_fall hold_fall hold_rise
    let value = figure[item] * 1e9
    if valid and bracket[item]
      echo "{$kind_name}_{$test_name}_ns = $&value"
    else
      echo "input_timing: no figure for {$kind_name}_{$test_name}"
      let complete = 0
    end
    let test = item - 4 * floor(item / 4)
    if test lt 2
      let setup_worst = setup_worst + (value - setup_worst) * (value gt setup_worst)
    else
      let hold_worst = hold_worst + (value - hold_worst) * (value gt hold_worst)
    end
    let item = item + 1
  end
end
if complete
  echo "setup_ns = $&setup_worst"
  echo "hold_ns = $&hold_worst"
end
.endc
.end
