biorix model_slice: stage delays, cell current and data-line split of one read, for the model
.csparam vddc={vdd}
.include benches/row_nodeset.inc

.options method=trap reltol=1e-3 trtol=12 rshunt=1e12 gmin=1e-10 klu

* supplies, the slice's own and the drivers'
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* one read of row 0 on the even columns, clock edge at 0.2 ns
vclk clk_source 0 pwl(0 0 0.2n 0 0.3n {vdd})
xbuffer_clk clk clk_source vdrive 0 sg13g2_buf_4
vhigh high_source 0 {vdd}
vlow low_source 0 0
xbuffer_high tied_high high_source vdrive 0 sg13g2_buf_1
xbuffer_low tied_low low_source vdrive 0 sg13g2_buf_1

* timing path and row decoder, address 0
xtiming clk tied_high tied_low 0 clki pre_b wlen weq sae ten nbias vdd 0 replica_timing
xdecoder tied_low tied_low tied_low tied_low clki wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder

* word lines: their wire and the access gates of the columns left out
* word-line wiring of the drawn array, 20.9 fF (signoff extract, 2026-12-26)
cwl0 wl0 0 20.9f
xwl_gates 0 wl0 0 0 sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u m=24
.subckt wordline_load wl vss
cw wl vss 20.9f
xgates vss wl vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u m=32
.ends
xload1 wl1 0 wordline_load
xload2 wl2 0 wordline_load
xload3 wl3 0 wordline_load
xload4 wl4 0 wordline_load
xload5 wl5 0 wordline_load
xload6 wl6 0 wordline_load
xload7 wl7 0 wordline_load
xload8 wl8 0 wordline_load
xload9 wl9 0 wordline_load
xload10 wl10 0 wordline_load
xload11 wl11 0 wordline_load
xload12 wl12 0 wordline_load
xload13 wl13 0 wordline_load
xload14 wl14 0 wordline_load
xload15 wl15 0 wordline_load

* column a, data bit 3: its row-0 cell holds 0 and is read through a 0 V meter
vcell bl_cell bl_a 0
xcell_a0 bl_cell blb_a wl0 vdd 0 bitcell
xcell_a1 bl_a blb_a 0 vdd 0 bitcell
xcell_a2 bl_a blb_a 0 vdd 0 bitcell
xcell_a3 bl_a blb_a 0 vdd 0 bitcell
xcell_a4 bl_a blb_a 0 vdd 0 bitcell
xcell_a5 bl_a blb_a 0 vdd 0 bitcell
xcell_a6 bl_a blb_a 0 vdd 0 bitcell
xcell_a7 bl_a blb_a 0 vdd 0 bitcell
xcell_a8 bl_a blb_a 0 vdd 0 bitcell
xcell_a9 bl_a blb_a 0 vdd 0 bitcell
xcell_a10 bl_a blb_a 0 vdd 0 bitcell
xcell_a11 bl_a blb_a 0 vdd 0 bitcell
xcell_a12 bl_a blb_a 0 vdd 0 bitcell
xcell_a13 bl_a blb_a 0 vdd 0 bitcell
xcell_a14 bl_a blb_a 0 vdd 0 bitcell
xcell_a15 bl_a blb_a 0 vdd 0 bitcell
xcell_a_odd bl_a_odd blb_a_odd wl0 vdd 0 bitcell
* bitline wiring of the drawn array, 5.3 fF (signoff extract, 2026-12-26)
cbl_a bl_a 0 5.3f
cblb_a blb_a 0 5.3f
cbl_a_odd bl_a_odd 0 5.3f
cblb_a_odd blb_a_odd 0 5.3f
xcolumn_a bl_a blb_a bl_a_odd blb_a_odd dl3 dlb3 tied_low tied_low tied_high tied_high clki pre_b vdd 0 column_slice

* column b, data bit 4: its row-0 cell holds 1
xcell_b0 bl_b blb_b wl0 vdd 0 bitcell
xcell_b1 bl_b blb_b 0 vdd 0 bitcell
xcell_b2 bl_b blb_b 0 vdd 0 bitcell
xcell_b3 bl_b blb_b 0 vdd 0 bitcell
xcell_b4 bl_b blb_b 0 vdd 0 bitcell
xcell_b5 bl_b blb_b 0 vdd 0 bitcell
xcell_b6 bl_b blb_b 0 vdd 0 bitcell
xcell_b7 bl_b blb_b 0 vdd 0 bitcell
xcell_b8 bl_b blb_b 0 vdd 0 bitcell
xcell_b9 bl_b blb_b 0 vdd 0 bitcell
xcell_b10 bl_b blb_b 0 vdd 0 bitcell
xcell_b11 bl_b blb_b 0 vdd 0 bitcell
xcell_b12 bl_b blb_b 0 vdd 0 bitcell
xcell_b13 bl_b blb_b 0 vdd 0 bitcell
xcell_b14 bl_b blb_b 0 vdd 0 bitcell
xcell_b15 bl_b blb_b 0 vdd 0 bitcell
xcell_b_odd bl_b_odd blb_b_odd wl0 vdd 0 bitcell
* bitline wiring of the drawn array, 5.3 fF (signoff extract, 2026-12-26)
cbl_b bl_b 0 5.3f
cblb_b blb_b 0 5.3f
cbl_b_odd bl_b_odd 0 5.3f
cblb_b_odd blb_b_odd 0 5.3f
xcolumn_b bl_b blb_b bl_b_odd blb_b_odd dl4 dlb4 tied_low tied_low tied_high tied_high clki pre_b vdd 0 column_slice

* the sense-amplifier row, the other six amplifiers at balance
xrow dl_other dl_other dl_other dl3 dl4 dl_other dl_other dl_other
+ dl_other dl_other dl_other dlb3 dlb4 dl_other dl_other dl_other sae ten tied_low 0
+ q0 q1 q2 q3 q4 q5 q6 q7
+ vop0 vop1 vop2 vop3 vop4 vop5 vop6 vop7
+ von0 von1 von2 von3 von4 von5 von6 von7 nbias vdd vdd 0 sense_row
vother other_source 0 {vdd}
xrother other_source dl_other 0 rppd w=1u l=10u

* the other six column slices, as loads on the shared nets
xpre_others vdd pre_b vdd vdd sg13_lv_pmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u m=6
xclock_loads_p vdd clki vdd vdd sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xclock_loads_n 0 clki 0 0 sg13_lv_nmos w=3.6u l=0.13u ad=1.044p as=1.044p pd=7.78u ps=7.78u
cw_clki clki 0 25f
cw_pre_b pre_b 0 35f
cw_wlen wlen 0 15f
cw_weq weq 0 10f
cw_sae sae 0 25f
cw_nbias nbias 0 25f

* outputs as in the macro: a kit inverter and 10 fF of wire
xload_q3 load_q3 q3 vdrive 0 sg13g2_inv_1
xload_q4 load_q4 q4 vdrive 0 sg13g2_inv_1
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f

* column a's cell holds 0 under a q held high, column b's holds 1 under a q
* held low, so the read makes a falling and a rising q edge
.ic v(xcell_a0.q)=0 v(xcell_a0.qb)={vdd} v(xcell_b0.q)={vdd} v(xcell_b0.qb)=0
.ic v(xcell_a_odd.q)={vdd} v(xcell_a_odd.qb)=0 v(xcell_b_odd.q)=0 v(xcell_b_odd.qb)={vdd}
.ic v(xcell_a1.q)={vdd} v(xcell_a1.qb)=0 v(xcell_b1.q)=0 v(xcell_b1.qb)={vdd}
.ic v(xcell_a2.q)={vdd} v(xcell_a2.qb)=0 v(xcell_b2.q)=0 v(xcell_b2.qb)={vdd}
.ic v(xcell_a3.q)={vdd} v(xcell_a3.qb)=0 v(xcell_b3.q)=0 v(xcell_b3.qb)={vdd}
.ic v(xcell_a4.q)={vdd} v(xcell_a4.qb)=0 v(xcell_b4.q)=0 v(xcell_b4.qb)={vdd}
.ic v(xcell_a5.q)={vdd} v(xcell_a5.qb)=0 v(xcell_b5.q)=0 v(xcell_b5.qb)={vdd}
.ic v(xcell_a6.q)={vdd} v(xcell_a6.qb)=0 v(xcell_b6.q)=0 v(xcell_b6.qb)={vdd}
.ic v(xcell_a7.q)={vdd} v(xcell_a7.qb)=0 v(xcell_b7.q)=0 v(xcell_b7.qb)={vdd}
.ic v(xcell_a8.q)={vdd} v(xcell_a8.qb)=0 v(xcell_b8.q)=0 v(xcell_b8.qb)={vdd}
.ic v(xcell_a9.q)={vdd} v(xcell_a9.qb)=0 v(xcell_b9.q)=0 v(xcell_b9.qb)={vdd}
.ic v(xcell_a10.q)={vdd} v(xcell_a10.qb)=0 v(xcell_b10.q)=0 v(xcell_b10.qb)={vdd}
.ic v(xcell_a11.q)={vdd} v(xcell_a11.qb)=0 v(xcell_b11.q)=0 v(xcell_b11.qb)={vdd}
.ic v(xcell_a12.q)={vdd} v(xcell_a12.qb)=0 v(xcell_b12.q)=0 v(xcell_b12.qb)={vdd}
.ic v(xcell_a13.q)={vdd} v(xcell_a13.qb)=0 v(xcell_b13.q)=0 v(xcell_b13.qb)={vdd}
.ic v(xcell_a14.q)={vdd} v(xcell_a14.qb)=0 v(xcell_b14.q)=0 v(xcell_b14.qb)={vdd}
.ic v(xcell_a15.q)={vdd} v(xcell_a15.qb)=0 v(xcell_b15.q)=0 v(xcell_b15.qb)={vdd}
.ic v(xrow.xamp3.held)={vdd} v(xrow.xamp3.heldb)=0 v(xrow.xamp4.held)=0 v(xrow.xamp4.heldb)={vdd}

.save v(clk) v(wl0) v(sae) v(q3) v(q4) v(dl3) v(dlb3) v(dl4) v(dlb4) i(vcell)
.tran 0.1n 5n

.control
run
let half = 0.5 * vddc
let stop = time[length(time) - 1]
let complete = (stop gt 4.99e-9)

let t_clk = -1
let t_wl = -1
let t_sae = -1
let t_fall = -1
let t_rise = -1
meas tran t_clk when v(clk)=$&half rise=1
meas tran t_wl when v(wl0)=$&half rise=1
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_fall when v(q3)=$&half fall=1
meas tran t_rise when v(q4)=$&half rise=1
let valid = complete * (t_clk gt 0) * (t_wl gt t_clk) * (t_sae gt t_wl) * (t_fall gt t_sae) * (t_rise gt t_sae)

* splits at the amplifiers' inputs and the cell's charge, word line to sense enable
let split_a = v(dlb3) - v(dl3)
let split_b = v(dl4) - v(dlb4)
let s_a = -1
let s_b = -1
let d_wl = -1
let d_sae = -1
let cell_current = 0
let valid = valid * (t_sae gt 0) * (t_wl gt 0)
if valid
  meas tran s_a find split_a at=$&t_sae
  meas tran s_b find split_b at=$&t_sae
  meas tran d_wl find v(dl3) at=$&t_wl
  meas tran d_sae find v(dl3) at=$&t_sae
  meas tran cell_current avg i(vcell) from=$&t_wl to=$&t_sae
end
let valid = valid * (s_a gt 0) * (s_b gt 0) * (d_wl gt d_sae) * (cell_current lt 0)

if valid
  let t_clk_wl_ns = (t_wl - t_clk) * 1e9
  let t_wl_sae_ns = (t_sae - t_wl) * 1e9
  let t_sae_q_ns = (t_fall - t_sae) * 1e9
  let t_sae_q_ns = t_sae_q_ns + ((t_rise - t_sae) * 1e9 - t_sae_q_ns) * (t_rise gt t_fall)
  let split_mv = 0.5e3 * (s_a + s_b)
  let i_cell_ua = -1e6 * cell_current
  let c_bitline_ff = i_cell_ua * t_wl_sae_ns / split_mv * 1e3
  let fall_v_per_ns = (d_wl - d_sae) / t_wl_sae_ns
  let sae_ns = t_sae * 1e9
  echo "t_clk_wl_ns = $&t_clk_wl_ns"
  echo "t_wl_sae_ns = $&t_wl_sae_ns"
  echo "t_sae_q_ns = $&t_sae_q_ns"
  echo "split_mv = $&split_mv"
  echo "i_cell_ua = $&i_cell_ua"
  echo "c_bitline_ff = $&c_bitline_ff"
  echo "fall_v_per_ns = $&fall_v_per_ns"
else
  echo "model_slice: an edge, a split or the cell current was not measured, no figures"
end
.endc
.end
