* row decoder, 4 to 16 with inverter word-line drivers
.subckt row_decoder a1 a2 a3 a4 clki wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* address flops
xflop1 a1 clki a1q a1b a1_master_b vdd vss dff
xflop2 a2 clki a2q a2b a2_master_b vdd vss dff
xflop3 a3 clki a3q a3b a3_master_b vdd vss dff
xflop4 a4 clki a4q a4b a4_master_b vdd vss dff

* low predecoder
xlow0 low0 a1b a2b vdd vss decoder_and2
xlow1 low1 a1q a2b vdd vss decoder_and2
xlow2 low2 a1b a2q vdd vss decoder_and2
xlow3 low3 a1q a2q vdd vss decoder_and2
cw_low0 low0 vss 5f
cw_low1 low1 vss 5f
cw_low2 low2 vss 5f
cw_low3 low3 vss 5f

* high predecoder
xhigh0 high0 a3b a4b vdd vss decoder_and2
xhigh1 high1 a3q a4b vdd vss decoder_and2
xhigh2 high2 a3b a4q vdd vss decoder_and2
xhigh3 high3 a3q a4q vdd vss decoder_and2
cw_high0 high0 vss 5f
cw_high1 high1 vss 5f
cw_high2 high2 vss 5f
cw_high3 high3 vss 5f

* word-line drivers, gated by wlen
xrow0 wl0 low0 high0 wlen vdd vss wordline_driver
xrow1 wl1 low1 high0 wlen vdd vss wordline_driver
xrow2 wl2 low2 high0 wlen vdd vss wordline_driver
xrow3 wl3 low3 high0 wlen vdd vss wordline_driver
xrow4 wl4 low0 high1 wlen vdd vss wordline_driver
xrow5 wl5 low1 high1 wlen vdd vss wordline_driver
xrow6 wl6 low2 high1 wlen vdd vss wordline_driver
xrow7 wl7 low3 high1 wlen vdd vss wordline_driver
xrow8 wl8 low0 high2 wlen vdd vss wordline_driver
xrow9 wl9 low1 high2 wlen vdd vss wordline_driver
xrow10 wl10 low2 high2 wlen vdd vss wordline_driver
xrow11 wl11 low3 high2 wlen vdd vss wordline_driver
xrow12 wl12 low0 high3 wlen vdd vss wordline_driver
xrow13 wl13 low1 high3 wlen vdd vss wordline_driver
xrow14 wl14 low2 high3 wlen vdd vss wordline_driver
xrow15 wl15 low3 high3 wlen vdd vss wordline_driver
.ends

.subckt decoder_and2 y a b vdd vss
xna y_n b mid vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xnb mid a vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpa y_n b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
xpb y_n a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
* drives four row nands and the line
xpo y y_n vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
xno y y_n vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
.ends

* row nand and driver, wlen on the top of the stack
.subckt wordline_driver wl low high enable vdd vss
xna wl_n enable mid1 vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xnb mid1 low mid2 vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xnc mid2 high vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpa wl_n enable vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpb wl_n low vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpc wl_n high vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* 21 fF of wire on the drawn array and 32 access gates
xpo wl wl_n vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xno wl wl_n vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
.ends
