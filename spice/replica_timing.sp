* clock buffer, enables, precharge and replica sense timing
.subckt replica_timing clk ce we clki pre_b wlen weq sae vdd vss

* clock buffer, 15 flop clocks and 25 fF of wire
xclock1_p clk_n clk vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xclock1_n clk_n clk vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xclock2_p clki clk_n vdd vdd sg13_lv_pmos w=12u l=0.13u ad=3.48p as=3.48p pd=24.58u ps=24.58u
xclock2_n clki clk_n vss vss sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u

* enable flops
xflop_ce ce clki ceq ceq_b vdd vss dff
xflop_we we clki weq weq_b vdd vss dff

* Precharge releases late on purpose. wlen waits for pre_b, and pre_b must
* wait until the address flops and predecoders have settled, or the old row
* can fire. The delay is four gates of the flop's own devices, so it tracks.
xdelay1_p delay1 clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xdelay1_n delay1 clki vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xdelay2_p delay2 delay1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xdelay2_n delay2 delay1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xdelay3_p delay3 delay2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xdelay3_n delay3 delay2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xdelay4_p clki_late delay3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xdelay4_n clki_late delay3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* precharge off while clki or rwl is high
xpre1_na pre_n clki_late vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpre1_nb pre_n rwl vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpre1_pa pre_mid clki_late vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
xpre1_pb pre_n rwl pre_mid vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
xpre2_p pre_b pre_n vdd vdd sg13_lv_pmos w=12u l=0.13u ad=3.48p as=3.48p pd=24.58u ps=24.58u
xpre2_n pre_b pre_n vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* word-line enable, pre_b last to arrive on the top of the stack
xen1_na wlen_n pre_b en_mid1 vss sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
xen1_nb en_mid1 clki en_mid2 vss sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
xen1_nc en_mid2 sae_n en_mid3 vss sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
xen1_nd en_mid3 ceq vss vss sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
xen1_pa wlen_n pre_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xen1_pb wlen_n clki vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* ends a read, so wider than the rest
xen1_pc wlen_n sae_n vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
xen1_pd wlen_n ceq vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* 16 row gates, the write drivers and 15 fF of wire
xen2_p wlen wlen_n vdd vdd sg13_lv_pmos w=12u l=0.13u ad=3.48p as=3.48p pd=24.58u ps=24.58u
xen2_n wlen wlen_n vss vss sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u

* replica word line, a copy of the row driver and its load
xrrow rwl vdd vdd wlen vdd vss replica_driver
cw_rwl rwl vss 15f
xrwl_load vss rwl vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u m=4 $ 28 access gates of the cells, 4 here

* replica column precharge
xrpre_bl rbl pre_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xrpre_blb rblb pre_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xrpre_eq rbl pre_b rblb vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* replica bitline loads, wire, mux and sense input
cw_rbl rbl vss 30f
cw_rblb rblb vss 30f
xrmux_bl_n rbl vdd rdl vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xrmux_bl_p rbl vss rdl vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xrmux_blb_n rblb vdd rdlb vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xrmux_blb_p rblb vss rdlb vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
cw_rdl rdl vss 5f
cw_rdlb rdlb vss 5f
cs_rdl rdl vss 20f
cs_rdlb rdlb vss 20f

* discharging cells, both access devices on rbl
* A cell cannot be tied to 0 through its ports, because an access device
* only ever writes a 0 on its own side. With both sides on rbl the side
* holding 0 discharges the line whatever the cell stores.
xcell0 rbl rbl rwl vdd vss bitcell
xcell1 rbl rbl rwl vdd vss bitcell
xcell2 rbl rbl rwl vdd vss bitcell
xcell3 rbl rbl rwl vdd vss bitcell
xcell4 rbl rbl rwl vdd vss bitcell
xcell5 rbl rbl rwl vdd vss bitcell
xcell6 rbl rbl rwl vdd vss bitcell
xcell7 rbl rbl rwl vdd vss bitcell
xcell8 rbl rbl rwl vdd vss bitcell
xcell9 rbl rbl rwl vdd vss bitcell

* idle cells
xcell10 rbl rblb vss vdd vss bitcell
xcell11 rbl rblb vss vdd vss bitcell
xcell12 rbl rblb vss vdd vss bitcell
xcell13 rbl rblb vss vdd vss bitcell
xcell14 rbl rblb vss vdd vss bitcell
xcell15 rbl rblb vss vdd vss bitcell

* replica done and sense enable, one gated inverter
* A chain of inverters after the trip would add 40 ps a stage while the real
* bitline keeps splitting, so rbl drives sae through one wide nor gate. weq
* holds sae low in writes.
xsae_pa sae_mid weq vdd vdd sg13_lv_pmos w=24u l=0.13u ad=6.96p as=6.96p pd=48.58u ps=48.58u
xsae_pb sae rbl sae_mid vdd sg13_lv_pmos w=16u l=0.13u ad=4.64p as=4.64p pd=32.58u ps=32.58u
xsae_na sae rbl vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xsae_nb sae weq vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* end of read for wlen
xsen_p sae_n sae vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xsen_n sae_n sae vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends

* copy of the decoder's row nand and driver
.subckt replica_driver wl low high enable vdd vss
xna wl_n enable mid1 vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xnb mid1 low mid2 vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xnc mid2 high vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpa wl_n enable vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpb wl_n low vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpc wl_n high vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpo wl wl_n vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xno wl wl_n vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
.ends
