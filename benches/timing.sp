biorix timing: decoder, replica timing, column i/o and the sense-amplifier row
.csparam vddc={vdd}

* supplies, the macro's own and the drivers'
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* 10 ns cycles from 10 ns: idle, then write 0 to row 0, write 1 to row 15,
* read both, write 1 to row 0, read it, write 0 to row 15, read it
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 4.9n 10n)
xbuffer_clk clk clk_source vdrive 0 sg13g2_buf_4
vce ce_source 0 pwl(0 0 16n 0 16.1n {vdd})
xbuffer_ce ce ce_source vdrive 0 sg13g2_buf_1
vwe we_source 0 pwl(0 0 16n 0 16.1n {vdd} 36n {vdd} 36.1n 0 56n 0 56.1n {vdd} 66n {vdd} 66.1n 0 76n 0 76.1n {vdd} 86n {vdd} 86.1n 0)
xbuffer_we we we_source vdrive 0 sg13g2_buf_1
va a_source 0 pwl(0 0 26n 0 26.1n {vdd} 36n {vdd} 36.1n 0 46n 0 46.1n {vdd} 56n {vdd} 56.1n 0 76n 0 76.1n {vdd})
xbuffer_a1 a1 a_source vdrive 0 sg13g2_buf_1
xbuffer_a2 a2 a_source vdrive 0 sg13g2_buf_1
xbuffer_a3 a3 a_source vdrive 0 sg13g2_buf_1
xbuffer_a4 a4 a_source vdrive 0 sg13g2_buf_1
vd d_source 0 pwl(0 0 26n 0 26.1n {vdd} 76n {vdd} 76.1n 0)
xbuffer_d d d_source vdrive 0 sg13g2_buf_1

* blocks under test
xtiming clk ce we 0 clki pre_b wlen weq sae ten nbias vdd 0 replica_timing
cw_nbias nbias 0 25f
xdecoder a1 a2 a3 a4 clki wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder

* columns 0 and 1 of the array, data bit 0, with their wire
xcell0_0 bl0 blb0 wl0 vdd 0 bitcell
xcell0_1 bl0 blb0 wl1 vdd 0 bitcell
xcell0_2 bl0 blb0 wl2 vdd 0 bitcell
xcell0_3 bl0 blb0 wl3 vdd 0 bitcell
xcell0_4 bl0 blb0 wl4 vdd 0 bitcell
xcell0_5 bl0 blb0 wl5 vdd 0 bitcell
xcell0_6 bl0 blb0 wl6 vdd 0 bitcell
xcell0_7 bl0 blb0 wl7 vdd 0 bitcell
xcell0_8 bl0 blb0 wl8 vdd 0 bitcell
xcell0_9 bl0 blb0 wl9 vdd 0 bitcell
xcell0_10 bl0 blb0 wl10 vdd 0 bitcell
xcell0_11 bl0 blb0 wl11 vdd 0 bitcell
xcell0_12 bl0 blb0 wl12 vdd 0 bitcell
xcell0_13 bl0 blb0 wl13 vdd 0 bitcell
xcell0_14 bl0 blb0 wl14 vdd 0 bitcell
xcell0_15 bl0 blb0 wl15 vdd 0 bitcell
xcell1_0 bl1 blb1 wl0 vdd 0 bitcell
xcell1_1 bl1 blb1 wl1 vdd 0 bitcell
xcell1_2 bl1 blb1 wl2 vdd 0 bitcell
xcell1_3 bl1 blb1 wl3 vdd 0 bitcell
xcell1_4 bl1 blb1 wl4 vdd 0 bitcell
xcell1_5 bl1 blb1 wl5 vdd 0 bitcell
xcell1_6 bl1 blb1 wl6 vdd 0 bitcell
xcell1_7 bl1 blb1 wl7 vdd 0 bitcell
xcell1_8 bl1 blb1 wl8 vdd 0 bitcell
xcell1_9 bl1 blb1 wl9 vdd 0 bitcell
xcell1_10 bl1 blb1 wl10 vdd 0 bitcell
xcell1_11 bl1 blb1 wl11 vdd 0 bitcell
xcell1_12 bl1 blb1 wl12 vdd 0 bitcell
xcell1_13 bl1 blb1 wl13 vdd 0 bitcell
xcell1_14 bl1 blb1 wl14 vdd 0 bitcell
xcell1_15 bl1 blb1 wl15 vdd 0 bitcell
* bitline wiring of the drawn array, 5.3 fF (signoff extract, 2026-12-26)
cw_bl0 bl0 0 5.3f
cw_blb0 blb0 0 5.3f
cw_bl1 bl1 0 5.3f
cw_blb1 blb1 0 5.3f

* the other fourteen columns: bitline wire only, their cells are not read
cw_bl2 bl2 0 5.3f
cw_blb2 blb2 0 5.3f
cw_bl3 bl3 0 5.3f
cw_blb3 blb3 0 5.3f
cw_bl4 bl4 0 5.3f
cw_blb4 blb4 0 5.3f
cw_bl5 bl5 0 5.3f
cw_blb5 blb5 0 5.3f
cw_bl6 bl6 0 5.3f
cw_blb6 blb6 0 5.3f
cw_bl7 bl7 0 5.3f
cw_blb7 blb7 0 5.3f
cw_bl8 bl8 0 5.3f
cw_blb8 blb8 0 5.3f
cw_bl9 bl9 0 5.3f
cw_blb9 blb9 0 5.3f
cw_bl10 bl10 0 5.3f
cw_blb10 blb10 0 5.3f
cw_bl11 bl11 0 5.3f
cw_blb11 blb11 0 5.3f
cw_bl12 bl12 0 5.3f
cw_blb12 blb12 0 5.3f
cw_bl13 bl13 0 5.3f
cw_blb13 blb13 0 5.3f
cw_bl14 bl14 0 5.3f
cw_blb14 blb14 0 5.3f
cw_bl15 bl15 0 5.3f
cw_blb15 blb15 0 5.3f

* word lines, their wire and the access gates of the other 14 columns
* word-line wiring of the drawn array, 20.9 fF (signoff extract, 2026-12-26)
.subckt wordline_load wl vss
cw wl vss 20.9f
xgates vss wl vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u m=28
.ends
xload0 wl0 0 wordline_load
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

* the real column i/o, column 0 of each pair selected while a0 is low
xcolumns bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dlb0 dlb1 dlb2 dlb3 dlb4 dlb5 dlb6 dlb7
+ d 0 0 0 0 0 0 0 0 clki pre_b wlen weq vdd 0 column_io

* the sense-amplifier row loads sense enable and the data lines
xsense dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dlb0 dlb1 dlb2 dlb3 dlb4 dlb5 dlb6 dlb7 sae ten 0 0
+ q0 q1 q2 q3 q4 q5 q6 q7 vop0 vop1 vop2 vop3 vop4 vop5 vop6 vop7
+ von0 von1 von2 von3 von4 von5 von6 von7 nbias vdd vdd 0 sense_row
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f

* wire between blocks, as in the top level
cw_clki clki 0 25f
cw_pre_b pre_b 0 20f
cw_wlen wlen 0 15f
cw_weq weq 0 10f
cw_sae sae 0 25f

.save v(clk) v(pre_b) v(sae) v(dl0) v(dlb0) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.tran 2n 100n

.control
run
let half = 0.5 * vddc
let low = 0.1 * vddc
let rows_up = (v(wl0) gt low) + (v(wl1) gt low) + (v(wl2) gt low) + (v(wl3) gt low)
let rows_up = rows_up + (v(wl4) gt low) + (v(wl5) gt low) + (v(wl6) gt low) + (v(wl7) gt low)
let rows_up = rows_up + (v(wl8) gt low) + (v(wl9) gt low) + (v(wl10) gt low) + (v(wl11) gt low)
let rows_up = rows_up + (v(wl12) gt low) + (v(wl13) gt low) + (v(wl14) gt low) + (v(wl15) gt low)
let overlap = (v(pre_b) lt half) * rows_up
let split = v(dl0) - v(dlb0)

* a failed measure leaves its sentinel, so every figure is checked before it is printed
let stop = time[length(time) - 1]
let complete = (stop gt 99.9e-9)
let overlap_max = -1
meas tran overlap_max max overlap from=1n to=100n
let rows_max = -1
meas tran rows_max max rows_up from=1n to=100n

* rows that must stay low: any but 0 and 15, and each of those outside its own cycles
let row0_cycles = (time ge 20e-9) * (time lt 30e-9) + (time ge 40e-9) * (time lt 50e-9) + (time ge 60e-9) * (time lt 80e-9)
let row15_cycles = (time ge 30e-9) * (time lt 40e-9) + (time ge 50e-9) * (time lt 60e-9) + (time ge 80e-9)
let wrong = rows_up - (v(wl0) gt low) * row0_cycles - (v(wl15) gt low) * row15_cycles
let wrong_max = -1
meas tran wrong_max max wrong from=1n to=100n

* word line, every access
let t_wl = 0
let t_c2 = -1
meas tran t_c2 trig v(clk) val=$&half rise=1 td=19n targ v(wl0) val=$&half rise=1 td=19n
let t_c3 = -1
meas tran t_c3 trig v(clk) val=$&half rise=1 td=29n targ v(wl15) val=$&half rise=1 td=29n
let t_c4 = -1
meas tran t_c4 trig v(clk) val=$&half rise=1 td=39n targ v(wl0) val=$&half rise=1 td=39n
let t_c5 = -1
meas tran t_c5 trig v(clk) val=$&half rise=1 td=49n targ v(wl15) val=$&half rise=1 td=49n
let t_c6 = -1
meas tran t_c6 trig v(clk) val=$&half rise=1 td=59n targ v(wl0) val=$&half rise=1 td=59n
let t_c7 = -1
meas tran t_c7 trig v(clk) val=$&half rise=1 td=69n targ v(wl0) val=$&half rise=1 td=69n
let t_c8 = -1
meas tran t_c8 trig v(clk) val=$&half rise=1 td=79n targ v(wl15) val=$&half rise=1 td=79n
let t_c9 = -1
meas tran t_c9 trig v(clk) val=$&half rise=1 td=89n targ v(wl15) val=$&half rise=1 td=89n
let valid_wl = (t_c2 gt 0) * (t_c3 gt 0) * (t_c4 gt 0) * (t_c5 gt 0)
let valid_wl = valid_wl * (t_c6 gt 0) * (t_c7 gt 0) * (t_c8 gt 0) * (t_c9 gt 0)
let t_wl = t_c2
let t_wl = t_wl + (t_c3 - t_wl) * (t_c3 gt t_wl)
let t_wl = t_wl + (t_c4 - t_wl) * (t_c4 gt t_wl)
let t_wl = t_wl + (t_c5 - t_wl) * (t_c5 gt t_wl)
let t_wl = t_wl + (t_c6 - t_wl) * (t_c6 gt t_wl)
let t_wl = t_wl + (t_c7 - t_wl) * (t_c7 gt t_wl)
let t_wl = t_wl + (t_c8 - t_wl) * (t_c8 gt t_wl)
let t_wl = t_wl + (t_c9 - t_wl) * (t_c9 gt t_wl)

* sense enable and split, reads only; the split is signed by the stored value
let s_c4 = -10
meas tran s_c4 find split when v(sae)=$&half rise=1 td=39n
let s_c4 = -s_c4
let s_c5 = -10
meas tran s_c5 find split when v(sae)=$&half rise=1 td=49n
let s_c7 = -10
meas tran s_c7 find split when v(sae)=$&half rise=1 td=69n
let s_c9 = -10
meas tran s_c9 find split when v(sae)=$&half rise=1 td=89n
let s_c9 = -s_c9
let e_c4 = -1
meas tran e_c4 trig v(clk) val=$&half rise=1 td=39n targ v(sae) val=$&half rise=1 td=39n
let e_c5 = -1
meas tran e_c5 trig v(clk) val=$&half rise=1 td=49n targ v(sae) val=$&half rise=1 td=49n
let e_c7 = -1
meas tran e_c7 trig v(clk) val=$&half rise=1 td=69n targ v(sae) val=$&half rise=1 td=69n
let e_c9 = -1
meas tran e_c9 trig v(clk) val=$&half rise=1 td=89n targ v(sae) val=$&half rise=1 td=89n
let valid_sae = (e_c4 gt 0) * (e_c5 gt 0) * (e_c7 gt 0) * (e_c9 gt 0)
let t_sae = e_c4
let t_sae = t_sae + (e_c5 - t_sae) * (e_c5 gt t_sae)
let t_sae = t_sae + (e_c7 - t_sae) * (e_c7 gt t_sae)
let t_sae = t_sae + (e_c9 - t_sae) * (e_c9 gt t_sae)
let split_min = s_c4
let split_min = split_min + (s_c5 - split_min) * (s_c5 lt split_min)
let split_min = split_min + (s_c7 - split_min) * (s_c7 lt split_min)
let split_min = split_min + (s_c9 - split_min) * (s_c9 lt split_min)
let valid_split = valid_sae * (split_min gt -5)

let t_wl_ns = t_wl * 1e9
let t_sae_ns = t_sae * 1e9
let split_mv = split_min * 1e3
let overlap_ok = (overlap_max lt 0.5)
let rows_ok = (rows_max lt 1.5) * (wrong_max lt 0.5)
if valid_wl * complete
  echo "t_wl_ns = $&t_wl_ns"
end
if valid_sae * complete
  echo "t_sae_ns = $&t_sae_ns"
end
if valid_split * complete
  echo "split_mv = $&split_mv"
end
if (overlap_max ge 0) * complete
  echo "overlap_ok = $&overlap_ok"
end
if (rows_max ge 0) * (wrong_max ge 0) * complete
  echo "rows_ok = $&rows_ok"
end
.endc
.end
