* clock buffer, enables, precharge and replica sense timing
.subckt replica_timing clk ce we sleep clki pre_b wlen weq sae ten nbias vdd vss

* clock buffer, 15 flop clocks and 25 fF of wire
* sleep holds clki low, so the flops keep their state and precharge stays on
xawake_p awake sleep vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xawake_n awake sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xclock1_pa clk_n clk vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xclock1_pb clk_n awake vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xclock1_na clk_n clk clock_stack vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xclock1_nb clock_stack awake vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xclock2_p clki clk_n vdd vdd sg13_lv_pmos w=12u l=0.13u ad=3.48p as=3.48p pd=24.58u ps=24.58u
xclock2_n clki clk_n vss vss sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u

* enable flops
xflop_ce ce clki ceq ceq_b ce_master_b vdd vss dff
xflop_we we clki weq weq_b we_master_b vdd vss dff

* CE and WE as the flops' masters hold them from the edge, ahead of ceq and
* weq. Gated by clki, they start a read's tails and hold precharge without the
* glitch that ceq, still high from the last cycle, gave at the edge
xselected_p selected ce_master_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xselected_n selected ce_master_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xwriting_p writing we_master_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xwriting_n writing we_master_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xreading_p reading writing vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xreading_n reading writing vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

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

* precharge off while clki is high in a selected cycle, or while rwl is high.
* A deselected cycle leaves the bitlines precharged
xpre1_na pre_n clki_late pre_stack vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xpre1_nc pre_stack selected vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xpre1_nb pre_n rwl vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpre1_pa pre_mid clki_late vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
xpre1_pc pre_mid selected vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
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
* word-line wiring of the drawn array, 20.9 fF (signoff extract, 2026-12-26)
cw_rwl rwl vss 20.9f
* 32 access gates on a real word line: 20 in the replica cells, 12 here
xrwl_load1 vss rwl vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u
xrwl_load2 vss rwl vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u
xrwl_load3 vss rwl vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u
xrwl_load4 vss rwl vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u
xrwl_load5 vss rwl vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u
xrwl_load6 vss rwl vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u
xrwl_load7 vss rwl vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u
xrwl_load8 vss rwl vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u
xrwl_load9 vss rwl vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u
xrwl_load10 vss rwl vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u
xrwl_load11 vss rwl vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u
xrwl_load12 vss rwl vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u

* replica column precharge
xrpre_bl rbl pre_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xrpre_blb rblb pre_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xrpre_eq rbl pre_b rblb vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* replica bitline loads, wire, mux and sense input
* bitline wiring of the drawn array, 5.3 fF (signoff extract, 2026-12-26)
cw_rbl rbl vss 5.3f
cw_rblb rblb vss 5.3f
xrmux_bl_n rbl vdd rdl vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xrmux_bl_p rbl vss rdl vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xrmux_blb_n rblb vdd rdlb vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xrmux_blb_p rblb vss rdlb vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
cw_rdl rdl vss 5f
cw_rdlb rdlb vss 5f

* sense input, a copy of the preamplifier's pair, loads and tail
* Its tail is switched by ten like the amplifiers', so it loads rdl as they load dl
xrin_dl rvon rdl rcommon vss sg13_lv_nmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrin_dlb rvop rdlb rcommon vss sg13_lv_nmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrload_p vdd rvop vss rppd w=1u l=28u
xrload_n vdd rvon vss rppd w=1u l=28u
xrtail_on rcommon ten rtail vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrtail1 rtail nbias vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xrtail2 rtail nbias vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xrtail3 rtail nbias vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xrtail4 rtail nbias vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xrtail5 rtail nbias vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xrtail6 rtail nbias vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u

* discharging cells, each holding 0 on rbl
xcell0 rbl rblb rwl vdd vss replica_cell
xcell1 rbl rblb rwl vdd vss replica_cell
xcell2 rbl rblb rwl vdd vss replica_cell
xcell3 rbl rblb rwl vdd vss replica_cell
xcell4 rbl rblb rwl vdd vss replica_cell
xcell5 rbl rblb rwl vdd vss replica_cell
xcell6 rbl rblb rwl vdd vss replica_cell
xcell7 rbl rblb rwl vdd vss replica_cell
xcell8 rbl rblb rwl vdd vss replica_cell
xcell9 rbl rblb rwl vdd vss replica_cell

* idle cells
xcell10 rbl rblb vss vdd vss bitcell
xcell11 rbl rblb vss vdd vss bitcell
xcell12 rbl rblb vss vdd vss bitcell
xcell13 rbl rblb vss vdd vss bitcell
xcell14 rbl rblb vss vdd vss bitcell
xcell15 rbl rblb vss vdd vss bitcell

* replica bitline done, gated by weq in writes
* The nor's wide pmos devices keep its trip point high, where the replica
* bitline still falls fast, since the line stalls near 0.3 V.
xdone_pa done_mid weq vdd vdd sg13_lv_pmos w=24u l=0.13u ad=6.96p as=6.96p pd=48.58u ps=48.58u
xdone_pb done rbl done_mid vdd sg13_lv_pmos w=16u l=0.13u ad=4.64p as=4.64p pd=32.58u ps=32.58u
xdone_na done rbl vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xdone_nb done weq vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* preamplifier replica
* Sense enable waits for a copy of one preamplifier output: the same mim, latch
* input, neutralising device and pair drain, charged through a quarter of the
* preamplifier's rppd load. The inverter trips near half the supply, so the wait
* follows the preamplifier's time constant at every corner, resistor corners
* included.
xrc_load done rc_node vss rppd w=1u l=7u
xrc_cap rc_node vss cap_cmim w=5.1u l=5.1u
xrc_latch rc_latch_drain rc_node rc_latch_source vss sg13_lv_nmos w=18u l=0.3u ad=5.22p as=5.22p pd=36.58u ps=36.58u
xrc_latch_pre rc_latch_drain vss vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xrc_latch_tail rc_latch_source vss vss vss sg13_lv_nmos w=4.5u l=0.13u ad=1.305p as=1.305p pd=9.58u ps=9.58u
xrc_neutral vdd rc_node vdd vss sg13_lv_nmos w=13.5u l=0.13u ad=3.915p as=3.915p pd=27.58u ps=27.58u
xrc_pair rc_node vss vss vss sg13_lv_nmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.58u ps=16.58u

* sense enable
xrc_sense_p rc_late rc_node vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrc_sense_n rc_late rc_node vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xsae_pa sae_mid weq vdd vdd sg13_lv_pmos w=24u l=0.13u ad=6.96p as=6.96p pd=48.58u ps=48.58u
xsae_pb sae rc_late sae_mid vdd sg13_lv_pmos w=16u l=0.13u ad=4.64p as=4.64p pd=32.58u ps=32.58u
xsae_na sae rc_late vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xsae_nb sae weq vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* end of read for wlen
xsen_p sae_n sae vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xsen_n sae_n sae vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* tail enable: a read's clock-high phase until the latches have decided
xread_na read_n selected read_mid1 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xread_nb read_mid1 reading read_mid2 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xread_nc read_mid2 clki vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xread_pa read_n selected vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xread_pb read_n reading vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xread_pc read_n clki vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* the latch resolves in up to 0.3 ns at ss_cold, so the tails stop three gates after sae
xdecided1_p decided1 sae_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xdecided1_n decided1 sae_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xdecided2_p decided2 decided1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xdecided2_n decided2 decided1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xdecided3_p decided decided2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xdecided3_n decided decided2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
* eight amplifiers' switches and inverters, the replica's and 25 fF of wire.
* decided drives the supply end of the stack. At the output end the wide
* device's gate charge lifted the weak decided node as ten rose, which slowed
* the edge and left the preamplifiers less time to settle their common mode
* before sense enable
xten_pa ten_mid decided vdd vdd sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xten_pb ten read_n ten_mid vdd sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xten_na ten read_n vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
xten_nb ten decided vss vss sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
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

* bitcell with its right storage node tied to vdd, so it holds 0 on bl
* A cell with both access devices on rbl has no defined state: its operating
* point can settle with both nodes equal, and then it never discharges rbl.
.subckt replica_cell bl blb wl vdd vss
xpd_l q vdd vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
xpd_r vdd q vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
xpu_l q vdd vdd vdd sg13_lv_pmos w=0.2u l=0.2u ad=0.058p as=0.058p pd=0.98u ps=0.98u
xpu_r vdd q vdd vdd sg13_lv_pmos w=0.2u l=0.2u ad=0.058p as=0.058p pd=0.98u ps=0.98u
xpg_l bl wl q vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u
xpg_r blb wl vdd vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u
.ends
