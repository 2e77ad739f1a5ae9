biorix startup: bias settling after a supply ramp, against a reference bias held at the supply

* KLU solves the extracted row in about half the time of the default solver
.options klu

.param tramp=10n
.param tstop={tramp+24u}
.csparam vddc={vdd}
.csparam ramp_end={tramp}
.csparam stop_time={tstop}

* ramped supplies: the row, with its bias and eight sense amplifiers, and the
* start-up branch
vdd_row vdd_row 0 pwl(0 0 {tramp} {vdd})
vdds_row vdds_row 0 pwl(0 0 {tramp} {vdd})
vdrive vdrive 0 {vdd}

xrow load_in load_in load_in load_in load_in load_in load_in load_in
+ load_in load_in load_in load_in load_in load_in load_in load_in sae vdd_row margin 0
+ q0 q1 q2 q3 q4 q5 q6 q7
+ vop0 vop1 vop2 vop3 vop4 vop5 vop6 vop7
+ von0 von1 von2 von3 von4 von5 von6 von7 nbias vdd_row vdds_row 0 sense_row
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
xrload vdd_row load_in 0 rppd w=1u l=10u

* sense enable and margin low through kit buffers
vsae sae_source 0 0
xbuffer_sae sae sae_source vdrive 0 sg13g2_buf_1
vmargin margin_source 0 0
xbuffer_margin margin margin_source vdrive 0 sg13g2_buf_1

* reference: a second row whose supply rises in 10 ns at the start. The
* operating point can leave its output latches at balance, both inverters
* conducting, which doubled the row's current at ff_hot -40 C
vdd_reference vdd_reference 0 pwl(0 0 10n {vdd})
xreference in_reference in_reference in_reference in_reference in_reference in_reference in_reference in_reference
+ in_reference in_reference in_reference in_reference in_reference in_reference in_reference in_reference sae vdd_reference margin 0
+ reference_q0 reference_q1 reference_q2 reference_q3 reference_q4 reference_q5 reference_q6 reference_q7
+ reference_vop0 reference_vop1 reference_vop2 reference_vop3 reference_vop4 reference_vop5 reference_vop6 reference_vop7
+ reference_von0 reference_von1 reference_von2 reference_von3 reference_von4 reference_von5 reference_von6 reference_von7 nbias_reference vdd_reference vdd_reference 0 sense_row
xrreference vdd_reference in_reference 0 rppd w=1u l=10u

* a third row on a steady supply, held in its zero-current state through the
* operating point: the ramps alone can start the extractor, this one needs the injector
vdd_zero vdd_zero 0 {vdd}
xzero in_zero in_zero in_zero in_zero in_zero in_zero in_zero in_zero
+ in_zero in_zero in_zero in_zero in_zero in_zero in_zero in_zero sae vdd_zero margin 0
+ zero_q0 zero_q1 zero_q2 zero_q3 zero_q4 zero_q5 zero_q6 zero_q7
+ zero_vop0 zero_vop1 zero_vop2 zero_vop3 zero_vop4 zero_vop5 zero_vop6 zero_vop7
+ zero_von0 zero_von1 zero_von2 zero_von3 zero_von4 zero_von5 zero_von6 zero_von7 nbias_zero vdd_zero vdd_zero 0 sense_row
xrzero vdd_zero in_zero 0 rppd w=1u l=10u
.ic v(xzero.xamp0.held)={vdd} v(xzero.xamp0.heldb)=0 v(xzero.xamp0.outp)={vdd} v(xzero.xamp0.outm)={vdd} v(xzero.xamp1.held)={vdd} v(xzero.xamp1.heldb)=0 v(xzero.xamp1.outp)={vdd} v(xzero.xamp1.outm)={vdd} v(xzero.xamp2.held)={vdd} v(xzero.xamp2.heldb)=0 v(xzero.xamp2.outp)={vdd} v(xzero.xamp2.outm)={vdd} v(xzero.xamp3.held)={vdd} v(xzero.xamp3.heldb)=0 v(xzero.xamp3.outp)={vdd} v(xzero.xamp3.outm)={vdd} v(xzero.xamp4.held)={vdd} v(xzero.xamp4.heldb)=0 v(xzero.xamp4.outp)={vdd} v(xzero.xamp4.outm)={vdd} v(xzero.xamp5.held)={vdd} v(xzero.xamp5.heldb)=0 v(xzero.xamp5.outp)={vdd} v(xzero.xamp5.outm)={vdd} v(xzero.xamp6.held)={vdd} v(xzero.xamp6.heldb)=0 v(xzero.xamp6.outp)={vdd} v(xzero.xamp6.outm)={vdd} v(xzero.xamp7.held)={vdd} v(xzero.xamp7.heldb)=0 v(xzero.xamp7.outp)={vdd} v(xzero.xamp7.outm)={vdd}
.ic v(xzero.xbias.pg)={vdd} v(xzero.xbias.nc)=0 v(xzero.xbias.n1)=0 v(xzero.xbias.d3)=0 v(xzero.xbias.vg)=0 v(xzero.xbias.vr)=0 v(nbias_zero)=0

.save i(vdd_row) i(vdds_row) i(vdd_reference) i(vdd_zero)
.tran {tstop/50} {tstop}

.control
run
let supply = -i(vdd_row)
let startup_branch = -i(vdds_row)
let reference = -i(vdd_reference)

* final values over the last 8 us
let tail_window = time ge (stop_time - 8u)
let points = mean(tail_window) * length(tail_window)
let final = mean(supply * tail_window) * length(supply) / points
let startup_final = mean(startup_branch * tail_window) * length(supply) / points
let reference_final = mean(reference * tail_window) * length(supply) / points
let zero_final = mean(-i(vdd_zero) * tail_window) * length(supply) / points
let zero_ratio = zero_final / reference_final

* the reference row draws about 53 Ib (five branches of the bias and 48 tail
* units), so a 60th of its current is a low estimate of Ib
let ib_low = reference_final / 60
let final_ratio = final / reference_final
let startup_fraction = startup_final / ib_low

* last time outside 2 % of the final current, counted from the end of the ramp
let outside = abs(supply - final) gt (0.02 * final)
let last_outside = vecmax(time * outside)
let settle_us = 1e6 * (last_outside - ramp_end)
if settle_us lt 0
  let settle_us = 0
end

let final_ua = 1e6 * final
let reference_ua = 1e6 * reference_final
let startup_na = 1e9 * startup_final
echo "final_ua = $&final_ua"
echo "reference_ua = $&reference_ua"
echo "final_ratio = $&final_ratio"
echo "startup_branch_na = $&startup_na"
echo "startup_fraction = $&startup_fraction"
echo "zero_state_ratio = $&zero_ratio"
let valid = (points ge 2) and (reference_final gt 5u) and (final_ratio ge 0.9) and (final_ratio le 1.1) and (startup_fraction lt 0.01) and (zero_ratio ge 0.9) and (zero_ratio le 1.1)
if valid
  echo "settle_us = $&settle_us"
else
  echo "startup: bias off its expected current, start-up still injecting or stuck at zero, no figure"
end
.endc
.end
