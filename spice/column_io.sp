* column i/o: precharge, 2:1 mux, write drivers and input flops
.subckt column_io bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dlb0 dlb1 dlb2 dlb3 dlb4 dlb5 dlb6 dlb7
+ d0 d1 d2 d3 d4 d5 d6 d7 a0 clki pre_b wlen weq vdd vss

* column select
xflop_a0 a0 clki a0q a0qb a0_master_b vdd vss dff
xselect_b_p select_b a0q vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xselect_b_n select_b a0q vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xselect_p select select_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xselect_n select select_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* write enable, wlen and weq
xwrite_pa write_b wlen vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xwrite_pb write_b weq vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xwrite_na write_b wlen write_stack vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xwrite_nb write_stack weq vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* control wires across the sixteen columns
cselect select vss 10f
cselect_b select_b vss 10f
cwrite_b write_b vss 10f
cpre_b pre_b vss 15f

xslice0 bl0 blb0 bl1 blb1 dl0 dlb0 d0 select select_b write_b clki pre_b vdd vss column_slice
xslice1 bl2 blb2 bl3 blb3 dl1 dlb1 d1 select select_b write_b clki pre_b vdd vss column_slice
xslice2 bl4 blb4 bl5 blb5 dl2 dlb2 d2 select select_b write_b clki pre_b vdd vss column_slice
xslice3 bl6 blb6 bl7 blb7 dl3 dlb3 d3 select select_b write_b clki pre_b vdd vss column_slice
xslice4 bl8 blb8 bl9 blb9 dl4 dlb4 d4 select select_b write_b clki pre_b vdd vss column_slice
xslice5 bl10 blb10 bl11 blb11 dl5 dlb5 d5 select select_b write_b clki pre_b vdd vss column_slice
xslice6 bl12 blb12 bl13 blb13 dl6 dlb6 d6 select select_b write_b clki pre_b vdd vss column_slice
xslice7 bl14 blb14 bl15 blb15 dl7 dlb7 d7 select select_b write_b clki pre_b vdd vss column_slice
.ends

* one data bit over a column pair
.subckt column_slice bl_even blb_even bl_odd blb_odd dl dlb d select select_b write_b clki pre_b
+ vdd vss

* precharge and equalise, a bitline at 0 restored to 95 % in 0.9 ns at ss_cold
xpre_even_l bl_even pre_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpre_even_r blb_even pre_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xeq_even bl_even pre_b blb_even vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xpre_odd_l bl_odd pre_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpre_odd_r blb_odd pre_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xeq_odd bl_odd pre_b blb_odd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* mux, even column while select is low
xmux_even_ln dl select_b bl_even vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmux_even_lp dl select bl_even vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmux_even_rn dlb select_b blb_even vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmux_even_rp dlb select blb_even vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmux_odd_ln dl select bl_odd vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmux_odd_lp dl select_b bl_odd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmux_odd_rn dlb select blb_odd vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmux_odd_rp dlb select_b blb_odd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* data flop
xflop d clki dq dqb d_master_b vdd vss dff

* write 1 pulls dlb low, write 0 pulls dl low
xone_pa one_stack write_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xone_pb write_one dqb one_stack vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xone_na write_one write_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xone_nb write_one dqb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xzero_pa zero_stack write_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xzero_pb write_zero dq zero_stack vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xzero_na write_zero write_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xzero_nb write_zero dq vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
* drivers flip the cell 0.6 ns after the word line at sf, 1.08 V, -40 C
xdrive_one dlb write_one vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xdrive_zero dl write_zero vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* data-line wire over the pair
cdl dl vss 5f
cdlb dlb vss 5f
.ends
