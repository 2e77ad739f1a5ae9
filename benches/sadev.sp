biorix sadev: one sense amplifier reads both values with a 60 mV split
.csparam vddc={vdd}
.include benches/row_nodeset.inc

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* the row, amplifier 3 read, the others at balance
xrow dl_other dl_other dl_other dl dl_other dl_other dl_other dl_other
+ dl_other dl_other dl_other dlb dl_other dl_other dl_other dl_other sae vdd margin 0
+ q0 q1 q2 q q4 q5 q6 q7
+ vop0 vop1 vop2 vop vop4 vop5 vop6 vop7
+ von0 von1 von2 von von4 von5 von6 von7 nbias vdd vdd 0 sense_row
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
vother other_source 0 {vdd}
xrother other_source dl_other 0 rppd w=1u l=10u

* dl low by 60 mV in the first read, dlb low in the second
vdl dl_source 0 pwl(0 {vdd} 0.5n {vdd} 1.5n {vdd-0.06} 4.5n {vdd-0.06} 5n {vdd} 10n {vdd})
vdlb dlb_source 0 pwl(0 {vdd} 5.5n {vdd} 6.5n {vdd-0.06} 9.5n {vdd-0.06} 10n {vdd})
xrdl dl_source dl 0 rppd w=1u l=10u
xrdlb dlb_source dlb 0 rppd w=1u l=10u
cdl dl 0 50f
cdlb dlb 0 50f

* sense enable at 2 ns and 7 ns, margin low; sae's buffer has about the
* pull-up of the timing block's nor, which drives the whole row
vsae sae_source 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 7n 0 7.1n {vdd} 9n {vdd} 9.1n 0)
xbuffer_sae sae sae_source vdrive 0 sg13g2_buf_8
vmargin margin_source 0 0
xbuffer_margin margin margin_source vdrive 0 sg13g2_buf_1

* output load: a kit flip-flop input and 10 fF
xload_ff load_q load_qb clk_low q vdrive vdrive 0 sg13g2_dfrbp_1
vclk_low clk_low 0 0
cq q 0 10f

* q starts high, so the first read gives a falling edge
.ic v(xrow.xamp3.held)=1 v(xrow.xamp3.heldb)=0

.save v(q) v(sae)
.tran 0.2n 10n

.control
run
let q_zero = -1
let q_one = -1
let decide_zero_ns = -1
let decide_one_ns = -1
meas tran q_zero find v(q) at=4n
meas tran q_one find v(q) at=9n
meas tran decide_zero_ns trig v(sae) val=0.6 rise=1 targ v(q) val=0.6 fall=1
meas tran decide_one_ns trig v(sae) val=0.6 rise=2 targ v(q) val=0.6 rise=1
let read_ok = (q_zero gt -0.5) and (q_zero lt 0.1 * vddc) and (q_one gt 0.9 * vddc) and (decide_zero_ns gt 0) and (decide_one_ns gt 0)
if read_ok
  let decide_ns = 1e9 * decide_zero_ns
  if decide_one_ns gt decide_zero_ns
    let decide_ns = 1e9 * decide_one_ns
  end
  echo "decide_ns = $&decide_ns"
else
  echo "sadev: a read failed or q never moved, no figure"
end
.endc
.end
