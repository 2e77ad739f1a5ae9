biorix sensemc: sensing margin of one sampled sense amplifier under the read's own timing
.csparam vddc={vdd}
.param margin_fall=0 fall_case=0
.csparam fall_value={margin_fall}
.include benches/row_nodeset.inc
.include benches/slice_nodeset.inc

* KLU halves the cost once the guesses spare gmin stepping
.options klu

* supplies, the slice's own and the drivers'
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* one read of word 0 (row 0, even column), clock edge at 0.2 ns. With
* margin_fall set, a read of word 1 (odd column, holding 1) at 0.2 ns comes
* first and the measured one at 10.2 ns, so that the measured read flips q
* as every timed read of the macro does
vclk clk_source clk_first pwl(0 0 {0.2n+10n*margin_fall} 0 {0.3n+10n*margin_fall} {vdd})
vclk_first clk_first 0 pulse(0 {vdd*margin_fall} 0.2n 100p 100p 4.9n 20n)
xbuffer_clk clk clk_source vdrive 0 sg13g2_buf_4
vhigh high_source 0 {vdd}
vlow low_source 0 0
xbuffer_high tied_high high_source vdrive 0 sg13g2_buf_1
xbuffer_low tied_low low_source vdrive 0 sg13g2_buf_1
vselect select_source 0 pwl(0 {vdd*margin_fall} 7n {vdd*margin_fall} 7.1n 0)
vselect_b select_b_source 0 pwl(0 {vdd*(1-margin_fall)} 7n {vdd*(1-margin_fall)} 7.1n {vdd})
xbuffer_select select select_source vdrive 0 sg13g2_buf_1
xbuffer_select_b select_b select_b_source vdrive 0 sg13g2_buf_1

* MARGIN high through the first read in the falling case, low 0.5 ns after its
* edge as the self-test controller leaves it
vmargin margin_source 0 pwl(0 {vdd*fall_case} 0.7n {vdd*fall_case} 0.8n 0)
xbuffer_margin margin margin_source vdrive 0 sg13g2_buf_1

* timing path and a copy of the row driver, its address inputs settled
xtiming clk tied_high tied_low 0 clki pre_b wlen weq sae ten nbias vdd 0 replica_timing
xdriver wl vdd vdd wlen vdd 0 replica_driver

* the selected column of 16 cells and the other column of the pair
xcell0 bl blb wl vdd 0 bitcell
xcell1 bl blb 0 vdd 0 bitcell
xcell2 bl blb 0 vdd 0 bitcell
xcell3 bl blb 0 vdd 0 bitcell
xcell4 bl blb 0 vdd 0 bitcell
xcell5 bl blb 0 vdd 0 bitcell
xcell6 bl blb 0 vdd 0 bitcell
xcell7 bl blb 0 vdd 0 bitcell
xcell8 bl blb 0 vdd 0 bitcell
xcell9 bl blb 0 vdd 0 bitcell
xcell10 bl blb 0 vdd 0 bitcell
xcell11 bl blb 0 vdd 0 bitcell
xcell12 bl blb 0 vdd 0 bitcell
xcell13 bl blb 0 vdd 0 bitcell
xcell14 bl blb 0 vdd 0 bitcell
xcell15 bl blb 0 vdd 0 bitcell
xcell_odd bl_odd blb_odd wl vdd 0 bitcell
* bitline wiring of the drawn array, 5.3 fF (signoff extract, 2026-12-26)
cbl bl 0 5.3f
cblb blb 0 5.3f
cbl_odd bl_odd 0 5.3f
cblb_odd blb_odd 0 5.3f
xcolumn bl blb bl_odd blb_odd dl dlb tied_low select select_b tied_high clki pre_b vdd 0 column_slice

* word line: its wire and the access gates of the other 14 columns
* word-line wiring of the drawn array, 20.9 fF (signoff extract, 2026-12-26)
cwl wl 0 20.9f
xwl_gates 0 wl 0 0 sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u m=28

* Search source: a static voltage in series with dl at the amplifier's input,
* against the stored 0 being read. It stands for extra offset of the sample, so
* the largest value that still reads 0 is the sample's margin in split.
vsearch dl_sense dl 0
* the sense-amplifier row, amplifier 3 on this column, the others at balance
xrow dl_other dl_other dl_other dl_sense dl_other dl_other dl_other dl_other
+ dl_other dl_other dl_other dlb dl_other dl_other dl_other dl_other sae ten margin 0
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

* the other seven columns, as loads on the shared nets
xpre_others vdd pre_b vdd vdd sg13_lv_pmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u m=7
xclock_loads_p vdd clki vdd vdd sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xclock_loads_n 0 clki 0 0 sg13_lv_nmos w=3.6u l=0.13u ad=1.044p as=1.044p pd=7.78u ps=7.78u
cw_clki clki 0 25f
cw_pre_b pre_b 0 35f
cw_wlen wlen 0 15f
cw_weq weq 0 10f
cw_sae sae 0 25f
cw_nbias nbias 0 25f

* output load: a kit gate and 10 fF
xload_q load_q q vdrive 0 sg13g2_inv_1
cq q 0 10f

* cell 0 holds 0, the others 1 (their leakage pulls blb down)
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)={vdd} v(xcell2.qb)=0
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0 v(xcell4.q)={vdd} v(xcell4.qb)=0
.ic v(xcell5.q)={vdd} v(xcell5.qb)=0 v(xcell6.q)={vdd} v(xcell6.qb)=0
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0 v(xcell8.q)={vdd} v(xcell8.qb)=0
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0 v(xcell10.q)={vdd} v(xcell10.qb)=0
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0 v(xcell12.q)={vdd} v(xcell12.qb)=0
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)={vdd} v(xcell14.qb)=0
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0 v(xcell_odd.q)={vdd} v(xcell_odd.qb)=0

.save v(sae) v(dl) v(dlb) v(margin) v(xrow.xamp3.outp) v(xrow.xamp3.outm)

.control
let half = 0.5 * vddc

* margin_fall: the search runs twice, steady (MARGIN low through both reads)
* and falling, and the stops at the decision are left out for the first read
let cases = 1 + (fall_value gt 0)
let measure_from = 10e-9 * (fall_value gt 0)
let read_stop = 3.5e-9 + measure_from
let read_step = 3.5e-9 / 48
let reads = 5 + (fall_value gt 0)
if cases eq 1
  stop when v(xrow.xamp3.outp) < $&half
  stop when v(xrow.xamp3.outm) < $&half
end
let case = 0
let margin_steady = 0
let margin_falling = 0
let found = 1
while case lt cases
  if cases gt 1
    alterparam fall_case = $&case
    reset
  end
  let run = 0
  let valid = 1
  let split_first = -1
  let strength = 0
  let search = 0
  let right = 0
  let right_strength = 0
  let right_weight = 0
  let have_right = 0
  let wrong = 0
  let wrong_strength = 0
  let wrong_weight = 0
  let have_wrong = 0
  let side = 0

  * Decision strength: outm - outp where the first latch output falls through half
  * the supply, positive for a right read and monotonic in the search source. It
  * saturates within some 50 mV of its zero, so the search brackets the zero
  * first: the first read at zero, the second at three quarters of the split at
  * sense enable in the first, then steps of a quarter of that split until a read
  * turns, then regula falsi (Illinois) steps.
  while valid and (run lt reads)
    alter vsearch dc = $&search
    tran $&read_step $&read_stop
    let gap = v(xrow.xamp3.outm) - v(xrow.xamp3.outp)
    let cross_p = 10
    let cross_m = 10
    let strength_p = 10
    let strength_m = 10
    meas tran cross_p when v(xrow.xamp3.outp)=$&half fall=1 td=$&measure_from
    meas tran cross_m when v(xrow.xamp3.outm)=$&half fall=1 td=$&measure_from
    meas tran strength_p find gap when v(xrow.xamp3.outp)=$&half fall=1 td=$&measure_from
    meas tran strength_m find gap when v(xrow.xamp3.outm)=$&half fall=1 td=$&measure_from
    let valid = ((cross_p gt 0) and (cross_p lt 5)) or ((cross_m gt 0) and (cross_m lt 5))
    let strength = strength_p * (cross_p le cross_m) + strength_m * (cross_m lt cross_p)
    if run eq 0
      * MARGIN at the first edge: high in the falling case alone
      let margin_edge = -1
      meas tran margin_edge find v(margin) at=0.2n
      echo "case $&case: MARGIN at the first clock edge $&margin_edge V"
      let valid = valid and ((margin_edge gt half) eq (case gt 0))
      let split = v(dlb) - v(dl)
      let split_sae = -1
      meas tran split_sae find split when v(sae)=$&half rise=1 td=$&measure_from
      let split_first = split_sae
      let valid = valid and (split_first gt 0)
    end
    destroy all

    * bracket, halving the weight of an end kept twice in a row
    if strength gt 0
      let right = search
      let right_strength = strength
      let right_weight = strength
      let have_right = 1
      if side eq 1
        let wrong_weight = wrong_weight / 2
      end
      let side = 1
    else
      let wrong = search
      let wrong_strength = strength
      let wrong_weight = strength
      let have_wrong = 1
      if side eq -1
        let right_weight = right_weight / 2
      end
      let side = -1
    end

    * next source value
    let toward = (strength gt 0) - (strength le 0)
    if have_right and have_wrong
      let next = right + (wrong - right) * right_weight / (right_weight - wrong_weight)
    else
      if run eq 0
        let next = split_first * (0.75 * (strength gt 0) - 0.25 * (strength le 0))
      else
        let next = search + 0.25 * split_first * toward
      end
    end
    let search = next
    let run = run + 1
  end

  * the margin is the zero of the strength between the last right and wrong reads
  if valid and have_right and have_wrong
    let zero = right + (wrong - right) * right_strength / (right_strength - wrong_strength)
    if case eq 0
      let margin_steady = zero
      let split_steady = split_first
    else
      let margin_falling = zero
    end
  else
    let found = 0
  end
  let case = case + 1
end

if found
  let margin_mv = 1000 * margin_steady
  let split_mv = 1000 * split_steady
  echo "split_mv = $&split_mv"
  echo "margin_mv = $&margin_mv"
  if cases gt 1
    let margin_fall_mv = 1000 * margin_falling
    let margin_fall_shift_mv = margin_fall_mv - margin_mv
    echo "margin_fall_mv = $&margin_fall_mv"
    echo "margin_fall_shift_mv = $&margin_fall_shift_mv"
  end
else
  echo "sensemc: a read did not decide, or the reads did not bracket the margin, no figure"
end
.endc
.end
