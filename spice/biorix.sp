* biorix 256-bit 6t sram macro, 32 words of 8 bits
.subckt biorix clk ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 q4 q5 q6 q7 margin vdd vss

* timing and enables
xtiming clk ce we clki pre_b wlen weq sae nbias vdd vss replica_timing

* rows
xdecoder a1 a2 a3 a4 clki wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss array

* columns
xcolumns bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dlb0 dlb1 dlb2 dlb3 dlb4 dlb5 dlb6 dlb7
+ d0 d1 d2 d3 d4 d5 d6 d7 a0 clki pre_b wlen weq vdd vss column_io

* sensing
xbias nbias vdd vdd vss sense_bias
xsense0 dl0 dlb0 sae nbias margin q0 vop0 von0 vdd vss sense_amp
xsense1 dl1 dlb1 sae nbias margin q1 vop1 von1 vdd vss sense_amp
xsense2 dl2 dlb2 sae nbias margin q2 vop2 von2 vdd vss sense_amp
xsense3 dl3 dlb3 sae nbias margin q3 vop3 von3 vdd vss sense_amp
xsense4 dl4 dlb4 sae nbias margin q4 vop4 von4 vdd vss sense_amp
xsense5 dl5 dlb5 sae nbias margin q5 vop5 von5 vdd vss sense_amp
xsense6 dl6 dlb6 sae nbias margin q6 vop6 von6 vdd vss sense_amp
xsense7 dl7 dlb7 sae nbias margin q7 vop7 von7 vdd vss sense_amp

* estimated wire loads between blocks
cw_clki clki vss 25f
cw_pre_b pre_b vss 20f
cw_wlen wlen vss 15f
cw_weq weq vss 10f
cw_sae sae vss 25f
cw_nbias nbias vss 25f
cw_margin margin vss 15f
.ends
