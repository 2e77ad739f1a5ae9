biorix offset: decision threshold of one amplifier of the sense-amplifier row, searched on the input split

* KLU solves the extracted row in about half the time of the default solver.
* rshunt, 1 pA a volt from each node, lets the operating points of ss_cold
* samples 8 and 9 converge, which otherwise failed every stepping and hung
* in the transient start; it moved other samples by under 0.01 mV
.options klu rshunt=1e12

.csparam vddc={vdd}
.include benches/row_nodeset.inc

* guesses for the gate of the margin switch and the bias sleep logic. The
* tail nodes get none: a guess fit for tt kept the operating point of an
* ss_cold sample from converging at all
.nodeset v(xrow.xamp0.ten_full)={vdd} v(xrow.xamp0.tenb)=0 v(xrow.xamp0.full_mid)={vdd}
.nodeset v(xrow.xamp1.ten_full)={vdd} v(xrow.xamp1.tenb)=0 v(xrow.xamp1.full_mid)={vdd}
.nodeset v(xrow.xamp2.ten_full)={vdd} v(xrow.xamp2.tenb)=0 v(xrow.xamp2.full_mid)={vdd}
.nodeset v(xrow.xamp3.ten_full)={vdd} v(xrow.xamp3.tenb)=0 v(xrow.xamp3.full_mid)={vdd}
.nodeset v(xrow.xamp4.ten_full)={vdd} v(xrow.xamp4.tenb)=0 v(xrow.xamp4.full_mid)={vdd}
.nodeset v(xrow.xamp5.ten_full)={vdd} v(xrow.xamp5.tenb)=0 v(xrow.xamp5.full_mid)={vdd}
.nodeset v(xrow.xamp6.ten_full)={vdd} v(xrow.xamp6.tenb)=0 v(xrow.xamp6.full_mid)={vdd}
.nodeset v(xrow.xamp7.ten_full)={vdd} v(xrow.xamp7.tenb)=0 v(xrow.xamp7.full_mid)={vdd}
.nodeset v(xrow.xbias.awake)={vdd}

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* amplifier 3 is read unless --at amplifier=N names another; the other seven
* see precharged data lines, as in a read
.param amplifier=3
.param read0={amplifier==0} read1={amplifier==1} read2={amplifier==2} read3={amplifier==3} read4={amplifier==4} read5={amplifier==5} read6={amplifier==6} read7={amplifier==7}
xrow dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dlb0 dlb1 dlb2 dlb3 dlb4 dlb5 dlb6 dlb7 sae vdd margin 0
+ q0 q1 q2 q3 q4 q5 q6 q7 vop0 vop1 vop2 vop3 vop4 vop5 vop6 vop7
+ von0 von1 von2 von3 von4 von5 von6 von7 nbias vdd vdd 0 sense_row

* data lines through a kit resistor and the bitline's 50 fF. Search source:
* a static voltage in series with the read amplifier's dl, the split of the read
vsplit split 0 0
edl0 dl_drive0 vdrive split 0 {read0}
xrdl0 dl_drive0 dl0 0 rppd w=1u l=10u
xrdlb0 vdrive dlb0 0 rppd w=1u l=10u
cdl0 dl0 0 50f
cdlb0 dlb0 0 50f
edl1 dl_drive1 vdrive split 0 {read1}
xrdl1 dl_drive1 dl1 0 rppd w=1u l=10u
xrdlb1 vdrive dlb1 0 rppd w=1u l=10u
cdl1 dl1 0 50f
cdlb1 dlb1 0 50f
edl2 dl_drive2 vdrive split 0 {read2}
xrdl2 dl_drive2 dl2 0 rppd w=1u l=10u
xrdlb2 vdrive dlb2 0 rppd w=1u l=10u
cdl2 dl2 0 50f
cdlb2 dlb2 0 50f
edl3 dl_drive3 vdrive split 0 {read3}
xrdl3 dl_drive3 dl3 0 rppd w=1u l=10u
xrdlb3 vdrive dlb3 0 rppd w=1u l=10u
cdl3 dl3 0 50f
cdlb3 dlb3 0 50f
edl4 dl_drive4 vdrive split 0 {read4}
xrdl4 dl_drive4 dl4 0 rppd w=1u l=10u
xrdlb4 vdrive dlb4 0 rppd w=1u l=10u
cdl4 dl4 0 50f
cdlb4 dlb4 0 50f
edl5 dl_drive5 vdrive split 0 {read5}
xrdl5 dl_drive5 dl5 0 rppd w=1u l=10u
xrdlb5 vdrive dlb5 0 rppd w=1u l=10u
cdl5 dl5 0 50f
cdlb5 dlb5 0 50f
edl6 dl_drive6 vdrive split 0 {read6}
xrdl6 dl_drive6 dl6 0 rppd w=1u l=10u
xrdlb6 vdrive dlb6 0 rppd w=1u l=10u
cdl6 dl6 0 50f
cdlb6 dlb6 0 50f
edl7 dl_drive7 vdrive split 0 {read7}
xrdl7 dl_drive7 dl7 0 rppd w=1u l=10u
xrdlb7 vdrive dlb7 0 rppd w=1u l=10u
cdl7 dl7 0 50f
cdlb7 dlb7 0 50f

* the read amplifier's outputs, picked without loading the row
bvop vop_read 0 v = read0*v(vop0) + read1*v(vop1) + read2*v(vop2) + read3*v(vop3) + read4*v(vop4) + read5*v(vop5) + read6*v(vop6) + read7*v(vop7)
bvon von_read 0 v = read0*v(von0) + read1*v(von1) + read2*v(von2) + read3*v(von3) + read4*v(von4) + read5*v(von5) + read6*v(von6) + read7*v(von7)
boutp outp_read 0 v = read0*v(xrow.xamp0.outp) + read1*v(xrow.xamp1.outp) + read2*v(xrow.xamp2.outp) + read3*v(xrow.xamp3.outp) + read4*v(xrow.xamp4.outp) + read5*v(xrow.xamp5.outp) + read6*v(xrow.xamp6.outp) + read7*v(xrow.xamp7.outp)
boutm outm_read 0 v = read0*v(xrow.xamp0.outm) + read1*v(xrow.xamp1.outm) + read2*v(xrow.xamp2.outm) + read3*v(xrow.xamp3.outm) + read4*v(xrow.xamp4.outm) + read5*v(xrow.xamp5.outm) + read6*v(xrow.xamp6.outm) + read7*v(xrow.xamp7.outm)

* sense enable at 0.3 ns, margin low, through kit buffers; sae's buffer has
* about the pull-up of the timing block's nor, which drives the whole row
vsae sae_source 0 pwl(0 0 0.3n 0 0.4n {vdd})
xbuffer_sae sae sae_source vdrive 0 sg13g2_buf_8
vmargin margin_source 0 0
xbuffer_margin margin margin_source vdrive 0 sg13g2_buf_1

* output load: a kit flip-flop input and 10 fF on q3, and 10 fF on the other outputs
xload_ff load_q load_qb clk_low q3 vdrive vdrive 0 sg13g2_dfrbp_1
vclk_low clk_low 0 0
cq3 q3 0 10f
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f


.save v(vop_read) v(von_read) v(outp_read) v(outm_read)

.control
let half = 0.5 * vddc
let valid = 1
let run = 0
let search = 0
let strength = 0
let last_search = 0
let last_strength = 0
let positive = 0
let positive_strength = 0
let positive_weight = 0
let have_positive = 0
let negative = 0
let negative_strength = 0
let negative_weight = 0
let have_negative = 0
let side = 0
let balance_kept = 1

* The preamplifier's balance, where vop and von cross, starts the search. It
* is interpolated from a sweep to 5 mV either side of zero, whose second point
* starts from the first; a separate operating point there failed every
* stepping at ss_cold and hung in the transient start.
let output_low = 0
let output_high = 0
dc vsplit -0.005 0.005 0.01
let output = v(vop_read) - v(von_read)
let output_low = output[0]
let output_high = output[1]
destroy all
let valid = (output_high gt output_low)
let balance_kept = -0.005 - 0.01 * output_low / (output_high - output_low + 1e-9 * (output_high eq output_low))
let search = balance_kept

* Decision strength: outp - outm where the first latch output falls through
* half the supply, positive when dl reads above dlb and monotonic in the split.
* Its zero is found in three reads: at the balance, 3 mV toward the zero, then
* a secant or regula falsi step, whose strength is within 1 % of the first read's
* on the test cases tried; the figure interpolates between the last reads.
stop when v(outp_read) < $&half
stop when v(outm_read) < $&half
while valid and (run lt 3)
  alter vsplit dc = $&search
  tran 50p 3n
  let gap = v(outp_read) - v(outm_read)
  let cross_p = 10
  let cross_m = 10
  let strength_p = 10
  let strength_m = 10
  meas tran cross_p when v(outp_read)=$&half fall=1
  meas tran cross_m when v(outm_read)=$&half fall=1
  meas tran strength_p find gap when v(outp_read)=$&half fall=1
  meas tran strength_m find gap when v(outm_read)=$&half fall=1
  let valid = ((cross_p gt 0) and (cross_p lt 5)) or ((cross_m gt 0) and (cross_m lt 5))
  let strength = strength_p * (cross_p le cross_m) + strength_m * (cross_m lt cross_p)
  destroy all

  * bracket, halving the weight of an end kept twice in a row
  if strength gt 0
    let positive = search
    let positive_strength = strength
    let positive_weight = strength
    let have_positive = 1
    if side eq 1
      let negative_weight = negative_weight / 2
    end
    let side = 1
  else
    let negative = search
    let negative_strength = strength
    let negative_weight = strength
    let have_negative = 1
    if side eq -1
      let positive_weight = positive_weight / 2
    end
    let side = -1
  end

  * next split
  if have_positive and have_negative
    let next = positive + (negative - positive) * positive_weight / (positive_weight - negative_weight)
  else
    if run eq 0
      let next = search - 0.003 * ((strength gt 0) - (strength le 0))
    else
      let slope = (strength - last_strength) / (search - last_search)
      let valid = valid and (slope gt 0)
      let next = search - strength / (slope + 1e-3 * (slope le 0))
    end
  end
  let last_search = search
  let last_strength = strength
  let search = next
  let run = run + 1
end

* the offset is the zero of the strength between the last reads on each side
if valid and have_positive and have_negative
  let offset_mv = 1000 * (positive + (negative - positive) * positive_strength / (positive_strength - negative_strength))
  let balance_mv = 1000 * balance_kept
  echo "balance_mv = $&balance_mv"
  echo "offset_mv = $&offset_mv"
else
  echo "offset: the balance operating points failed, a read did not decide, or three reads did not bracket the threshold, no figure"
end
.endc
.end
