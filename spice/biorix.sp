* biorix 256-bit 6t sram macro, 32 words of 8 bits
.subckt biorix clk ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 q4 q5 q6 q7 margin sleep vdd vss

* timing and enables
xtiming clk ce we sleep clki pre_b wlen weq sae ten nbias vdd vss replica_timing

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
xsense dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dlb0 dlb1 dlb2 dlb3 dlb4 dlb5 dlb6 dlb7 sae ten margin sleep
+ q0 q1 q2 q3 q4 q5 q6 q7 vop0 vop1 vop2 vop3 vop4 vop5 vop6 vop7
+ von0 von1 von2 von3 von4 von5 von6 von7 nbias vdd vdd vss sense_row

* estimated wire loads between blocks
cw_clki clki vss 25f
cw_pre_b pre_b vss 20f
cw_wlen wlen vss 15f
cw_weq weq vss 10f
cw_sae sae vss 25f
cw_margin margin vss 15f
cw_ten ten vss 25f
cw_sleep sleep vss 15f
cw_nbias nbias vss 25f

* data-line fan-out from the column-pair pitch (about 6 um, two of the kit's
* sram bitcells) to the amplifier pitch of 20.2 um: up to 60 um at 0.15 fF/um
cw_dl0 dl0 vss 10f
cw_dl1 dl1 vss 10f
cw_dl2 dl2 vss 10f
cw_dl3 dl3 vss 10f
cw_dl4 dl4 vss 10f
cw_dl5 dl5 vss 10f
cw_dl6 dl6 vss 10f
cw_dl7 dl7 vss 10f
cw_dlb0 dlb0 vss 10f
cw_dlb1 dlb1 vss 10f
cw_dlb2 dlb2 vss 10f
cw_dlb3 dlb3 vss 10f
cw_dlb4 dlb4 vss 10f
cw_dlb5 dlb5 vss 10f
cw_dlb6 dlb6 vss 10f
cw_dlb7 dlb7 vss 10f
.ends
