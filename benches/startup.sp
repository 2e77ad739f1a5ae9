biorix startup: bias settling after a supply ramp, against a reference bias held at the supply
.param tramp=10n
.param tstop={tramp+24u}
.csparam vddc={vdd}
.csparam ramp_end={tramp}
.csparam stop_time={tstop}

* ramped supplies: the bias block, its start-up branch and the eight sense amplifiers
vdd_bias vdd_bias 0 pwl(0 0 {tramp} {vdd})
vdds_bias vdds_bias 0 pwl(0 0 {tramp} {vdd})
vdd_load vdd_load 0 pwl(0 0 {tramp} {vdd})
vdrive vdrive 0 {vdd}

xbias nbias vdds_bias vdd_bias 0 sense_bias
xload0 load_in load_in sae nbias margin q0 vop0 von0 vdd_load 0 sense_amp
cq0 q0 0 10f
xload1 load_in load_in sae nbias margin q1 vop1 von1 vdd_load 0 sense_amp
cq1 q1 0 10f
xload2 load_in load_in sae nbias margin q2 vop2 von2 vdd_load 0 sense_amp
cq2 q2 0 10f
xload3 load_in load_in sae nbias margin q3 vop3 von3 vdd_load 0 sense_amp
cq3 q3 0 10f
xload4 load_in load_in sae nbias margin q4 vop4 von4 vdd_load 0 sense_amp
cq4 q4 0 10f
xload5 load_in load_in sae nbias margin q5 vop5 von5 vdd_load 0 sense_amp
cq5 q5 0 10f
xload6 load_in load_in sae nbias margin q6 vop6 von6 vdd_load 0 sense_amp
cq6 q6 0 10f
xload7 load_in load_in sae nbias margin q7 vop7 von7 vdd_load 0 sense_amp
cq7 q7 0 10f
xrload vdd_load load_in 0 rppd w=1u l=10u

* sense enable and margin low through kit buffers
vsae sae_source 0 0
xbuffer_sae sae sae_source vdrive 0 sg13g2_buf_1
vmargin margin_source 0 0
xbuffer_margin margin margin_source vdrive 0 sg13g2_buf_1

* reference: a second bias block on a steady supply, started by the operating
* point, so its current is the corner's expected value without any start-up ramp
vdd_reference vdd_reference 0 {vdd}
xreference nbias_reference vdd_reference vdd_reference 0 sense_bias
.nodeset v(xreference.pg)={vdd-0.5} v(xreference.n1)=0.25 v(xreference.nc)=0.5 v(xreference.vg)=0.4 v(xreference.st)={vdd}

* a third block on a steady supply, held in its zero-current state through the
* operating point: the ramps alone can start the extractor, this one needs the injector
vdd_zero vdd_zero 0 {vdd}
xzero nbias_zero vdd_zero vdd_zero 0 sense_bias
.ic v(xzero.pg)={vdd} v(xzero.nc)=0 v(xzero.n1)=0 v(xzero.d3)=0 v(xzero.vg)=0 v(xzero.vr)=0 v(nbias_zero)=0

.save i(vdd_bias) i(vdds_bias) i(vdd_reference) i(vdd_zero)
.tran {tstop/50} {tstop}

.control
run
let supply = -i(vdd_bias)
let startup_branch = -i(vdds_bias)
let reference = -i(vdd_reference)

* final values over the last 8 us
let tail_window = time ge (stop_time - 8u)
let points = mean(tail_window) * length(tail_window)
let final = mean(supply * tail_window) * length(supply) / points
let startup_final = mean(startup_branch * tail_window) * length(supply) / points
let reference_final = mean(reference * tail_window) * length(supply) / points
let zero_final = mean(-i(vdd_zero) * tail_window) * length(supply) / points
let zero_ratio = zero_final / reference_final

* Ib is at least a fifth of the reference block's current (four mirror branches and the detector)
let ib_low = reference_final / 5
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
