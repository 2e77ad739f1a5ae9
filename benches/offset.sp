biorix offset: decision threshold of one amplifier of the sense-amplifier row, searched on the input split

* KLU solves the extracted row in about half the time of the default solver
.options klu

.csparam vddc={vdd}
.include benches/row_nodeset.inc

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* amplifier 3 is read; the other seven see precharged data lines, as in a read
xrow dl0 dl1 dl2 dl dl4 dl5 dl6 dl7 dlb0 dlb1 dlb2 dlb dlb4 dlb5 dlb6 dlb7 sae margin
+ q0 q1 q2 q q4 q5 q6 q7 vop0 vop1 vop2 vop3 vop4 vop5 vop6 vop7
+ von0 von1 von2 von3 von4 von5 von6 von7 nbias vdd vdd 0 sense_row

* data lines through a kit resistor and the bitline's 50 fF. Search source:
* a static voltage in series with dl, the split of the read
vdl dl_source 0 {vdd}
vsplit dl_shifted dl_source 0
vdlb dlb_source 0 {vdd}
xrdl dl_shifted dl 0 rppd w=1u l=10u
xrdlb dlb_source dlb 0 rppd w=1u l=10u
cdl dl 0 50f
cdlb dlb 0 50f
xrdl0 vdrive dl0 0 rppd w=1u l=10u
xrdlb0 vdrive dlb0 0 rppd w=1u l=10u
cdl0 dl0 0 50f
cdlb0 dlb0 0 50f
xrdl1 vdrive dl1 0 rppd w=1u l=10u
xrdlb1 vdrive dlb1 0 rppd w=1u l=10u
cdl1 dl1 0 50f
cdlb1 dlb1 0 50f
xrdl2 vdrive dl2 0 rppd w=1u l=10u
xrdlb2 vdrive dlb2 0 rppd w=1u l=10u
cdl2 dl2 0 50f
cdlb2 dlb2 0 50f
xrdl4 vdrive dl4 0 rppd w=1u l=10u
xrdlb4 vdrive dlb4 0 rppd w=1u l=10u
cdl4 dl4 0 50f
cdlb4 dlb4 0 50f
xrdl5 vdrive dl5 0 rppd w=1u l=10u
xrdlb5 vdrive dlb5 0 rppd w=1u l=10u
cdl5 dl5 0 50f
cdlb5 dlb5 0 50f
xrdl6 vdrive dl6 0 rppd w=1u l=10u
xrdlb6 vdrive dlb6 0 rppd w=1u l=10u
cdl6 dl6 0 50f
cdlb6 dlb6 0 50f
xrdl7 vdrive dl7 0 rppd w=1u l=10u
xrdlb7 vdrive dlb7 0 rppd w=1u l=10u
cdl7 dl7 0 50f
cdlb7 dlb7 0 50f

* sense enable at 0.3 ns, margin low, through kit buffers; sae's buffer has
* about the pull-up of the timing block's nor, which drives the whole row
vsae sae_source 0 pwl(0 0 0.3n 0 0.4n {vdd})
xbuffer_sae sae sae_source vdrive 0 sg13g2_buf_8
vmargin margin_source 0 0
xbuffer_margin margin margin_source vdrive 0 sg13g2_buf_1

* output load: a kit flip-flop input and 10 fF, and 10 fF on the other outputs
xload_ff load_q load_qb clk_low q vdrive vdrive 0 sg13g2_dfrbp_1
vclk_low clk_low 0 0
cq q 0 10f
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f


.save v(vop3) v(von3) v(xrow.xamp3.outp) v(xrow.xamp3.outm)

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

* the preamplifier's balance, where vop and von cross, starts the search; it
* is interpolated from operating points 5 mV either side of zero
let output_low = 0
let output_high = 0
alter vsplit dc = -0.005
op
let output_low = v(vop3) - v(von3)
destroy all
alter vsplit dc = 0.005
op
let output_high = v(vop3) - v(von3)
destroy all
let valid = (output_high gt output_low)
let balance_kept = -0.005 - 0.01 * output_low / (output_high - output_low + 1e-9 * (output_high eq output_low))
let search = balance_kept

* Decision strength: outp - outm where the first latch output falls through
* half the supply, positive when dl reads above dlb and monotonic in the split.
* Its zero is found in three reads: at the balance, 3 mV toward the zero, then
* a secant or regula falsi step, whose strength is within 1 % of the first read's
* on the test cases tried; the figure interpolates between the last reads.
stop when v(xrow.xamp3.outp) < $&half
stop when v(xrow.xamp3.outm) < $&half
while valid and (run lt 3)
  alter vsplit dc = $&search
  tran 50p 3n
  let gap = v(xrow.xamp3.outp) - v(xrow.xamp3.outm)
  let cross_p = 10
  let cross_m = 10
  let strength_p = 10
  let strength_m = 10
  meas tran cross_p when v(xrow.xamp3.outp)=$&half fall=1
  meas tran cross_m when v(xrow.xamp3.outm)=$&half fall=1
  meas tran strength_p find gap when v(xrow.xamp3.outp)=$&half fall=1
  meas tran strength_m find gap when v(xrow.xamp3.outm)=$&half fall=1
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
