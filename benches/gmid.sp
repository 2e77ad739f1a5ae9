biorix gmid: input-pair gm/ID at balance, corrected for the load, against its design value
.include benches/gmid_design.inc
.csparam vddc={vdd}
.csparam gmid_design={gmid_t_design}
.param margin=0
.include benches/row_nodeset.inc

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* die temperature in kelvin for T/300
btemperature kelvin 0 v=temper+273.15

* the row: the bias with its eight tail mirrors, amplifier 3 measured
xrow dl_other dl_other dl_other dl dl_other dl_other dl_other dl_other
+ dlb_other dlb_other dlb_other dlb dlb_other dlb_other dlb_other dlb_other sae vdd margin 0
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

* data lines through a kit resistor and the bitline's 50 fF
vdl dl_source 0 {vdd}
vdlb dlb_source 0 {vdd}
xrdl dl_source dl 0 rppd w=1u l=10u
xrdlb dlb_source dlb 0 rppd w=1u l=10u
cdl dl 0 50f
cdlb dlb 0 50f
vother other_source 0 {vdd}
xrother other_source dl_other 0 rppd w=1u l=10u
xrotherb other_source dlb_other 0 rppd w=1u l=10u

* sense enable low and margin through kit buffers
vsae sae_source 0 0
xbuffer_sae sae sae_source vdrive 0 sg13g2_buf_1
vmargin margin_source 0 {margin*vdd}
xbuffer_margin margin margin_source vdrive 0 sg13g2_buf_1


* output load: a kit flip-flop input and 10 fF
xload_ff load_q load_qb clk_low q vdrive vdrive 0 sg13g2_dfrbp_1
vclk_low clk_low 0 0
cq q 0 10f

* differential test current into vop, out of von
iinject_p 0 vop 0
iinject_n von 0 0

* copy of the bias diode, held at the bias line's voltage to read Ib
vprobe probe 0 0
xprobe probe probe 0 0 sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u

* unit device of the extractor, swept for the corner's specific current
vunit_gate unit_gate 0 0
vunit_drain unit_drain 0 0.6
xunit unit_drain unit_gate 0 0 sg13_lv_nmos w=6u l=0.5u ad=1.74p as=1.74p pd=12.58u ps=12.58u

.control
let step = 1m
let delta = 0.2u
let dl_high = vddc + step / 2
let dl_low = vddc - step / 2
let delta_minus = -delta
let zero = 0

* The sources are altered in place: alterparam needs a reset, which sets the
* extracted row up again and cost about a second each time.

* gm/ID from the log ratio of the load drops
alter vdl dc = $&dl_high
alter vdlb dc = $&dl_low
op
let logratio = ln((vddc - v(vop)) / (vddc - v(von)))
set log_plus = "$&logratio"
alter vdl dc = $&dl_low
alter vdlb dc = $&dl_high
op
let logratio = ln((vddc - v(vop)) / (vddc - v(von)))
set log_minus = "$&logratio"
let kelvin_now = v(kelvin)
set kelvin_value = "$&kelvin_now"
let drops = 2 * vddc - v(vop) - v(von)
set drops_low = "$&drops"
let nbias_now = v(nbias)
set nbias_low = "$&nbias_now"

* output resistance with the pair on
alter vdl dc = $&vddc
alter vdlb dc = $&vddc
alter iinject_p dc = $&delta
alter iinject_n dc = $&delta
op
let split = v(vop) - v(von)
set split_on_plus = "$&split"
alter iinject_p dc = $&delta_minus
alter iinject_n dc = $&delta_minus
op
let split = v(vop) - v(von)
set split_on_minus = "$&split"

* and with the pair off (gates at ground), the load alone
alter vdl dc = $&zero
alter vdlb dc = $&zero
alter iinject_p dc = $&delta
alter iinject_n dc = $&delta
op
let split = v(vop) - v(von)
set split_off_plus = "$&split"
alter iinject_p dc = $&delta_minus
alter iinject_n dc = $&delta_minus
op
let split = v(vop) - v(von)
set split_off_minus = "$&split"

* margin high halves the tail and leaves nbias alone
alter vdl dc = $&vddc
alter vdlb dc = $&vddc
alter iinject_p dc = $&zero
alter iinject_n dc = $&zero
alter vmargin dc = $&vddc
op
let drops = 2 * vddc - v(vop) - v(von)
set drops_high = "$&drops"
let nbias_now = v(nbias)
set nbias_high = "$&nbias_now"

let gmid_loaded = -($log_plus - $log_minus) / (2 * step)
let rout_on = ($split_on_plus - $split_on_minus) / (4 * delta)
let rout_off = ($split_off_plus - $split_off_minus) / (4 * delta)
let gmid_load_factor = rout_off / rout_on
let gmid = gmid_loaded * gmid_load_factor
let gmid_t = gmid * $kelvin_value / 300
* tail currents from the load drops, so the latch's supply current stays out
let tail_low = $drops_low / rout_off
let tail_ratio = $drops_high / $drops_low
let nbias_shift_mv = 1000 * ($nbias_high - $nbias_low)
let gmid_t_dev_pct = 100 * (gmid_t - gmid_design) / gmid_design
echo "gmid_loaded = $&gmid_loaded"
echo "gmid_load_factor = $&gmid_load_factor"
echo "gmid = $&gmid"
echo "gmid_t = $&gmid_t"
let tail_ua = 1e6 * tail_low
echo "tail_ua = $&tail_ua"
echo "tail_ratio = $&tail_ratio"
echo "nbias_shift_mv = $&nbias_shift_mv"
echo "gmid_t_dev_unchecked_pct = $&gmid_t_dev_pct"

* the figure only when the margin halving holds and the readings are sane
let shift_limit = 10 * $nbias_low
let valid = (tail_ratio ge 0.45) and (tail_ratio le 0.55) and (abs(nbias_shift_mv) le shift_limit) and (gmid_loaded gt 0) and (gmid_load_factor ge 1) and (gmid_load_factor lt 2) and (rout_off gt 0)
if valid
  echo "gmid_t_dev_pct = $&gmid_t_dev_pct"
else
  echo "gmid: margin check or readings failed, no figure"
end

* Ib and the unit's sweep for scripts/gmid.tcl, which prints Ib over Ispec
alter vprobe dc = $nbias_low
op
let ib = -i(vprobe)
let ib_ua = 1e6 * ib
let celsius = $kelvin_value - 273.15
echo "ib $&ib" > bias_values.txt
echo "celsius $&celsius" >> bias_values.txt
echo "ib_ua = $&ib_ua"
* 4 mV steps: each point solves the whole row again
dc vunit_gate 0 1.2 4m
let unit_id = -i(vunit_drain)
set wr_singlescale
wrdata unit_sweep.txt unit_id
.endc
.end
