biorix noise: input-referred noise of the preamplifier and the latch, an estimate from .noise
.csparam vddc={vdd}
.include benches/row_nodeset.inc

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
btemperature kelvin 0 v=temper+273.15

* the row, amplifier 0 measured, the others at balance
xrow dl dl_other dl_other dl_other dl_other dl_other dl_other dl_other
+ dlb dl_other dl_other dl_other dl_other dl_other dl_other dl_other sae vdd margin 0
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

* data lines through a kit resistor and the bitline's 50 fF; in the transient
* dl and then dlb fall by 20 mV, two reads for the latch's decision time, the
* second 4 ns after the first ends, as in a 10 ns cycle
vdl dl_source 0 dc {vdd} ac 0.5 pwl(0 {vdd} 0.5n {vdd} 0.6n {vdd-0.02} 3n {vdd-0.02} 3.1n {vdd})
vdlb dlb_source 0 dc {vdd} ac 0.5 180 pwl(0 {vdd} 5n {vdd} 5.1n {vdd-0.02} 8.5n {vdd-0.02} 8.6n {vdd})
xrdl dl_source dl 0 rppd w=1u l=10u
xrdlb dlb_source dlb 0 rppd w=1u l=10u
cdl dl 0 50f
cdlb dlb 0 50f
vother other_source 0 {vdd}
xrother other_source dl_other 0 rppd w=1u l=10u

* sense enable low for the noise runs, at 1.5 and 7 ns in the transient, through
* a buffer of about the pull-up of the timing block's nor, which drives the row
vsae sae_source 0 dc 0 pwl(0 0 1.5n 0 1.6n {vdd} 2.9n {vdd} 3n 0 7n 0 7.1n {vdd} 8.4n {vdd} 8.5n 0)
xbuffer_sae sae sae_source vdrive 0 sg13g2_buf_8
vmargin margin_source 0 0
xbuffer_margin margin margin_source vdrive 0 sg13g2_buf_1

* one latch input device at the bias it has as sense enable rises: gate at
* the preamplifier's output level, source at ground, drain near the supply.
* Its load is noiseless, so only the device's own noise is read
vlatch_gate latch_gate 0 dc 1.0 ac 1
xlatch_input latch_drain latch_gate 0 0 sg13_lv_nmos w=18u l=0.3u ad=5.22p as=5.22p pd=36.58u ps=36.58u
rlatch_load vdd latch_drain 1k noisy=0

* a lone rppd into 1 pF, its noise density checked against 4kTR
vrtest rtest_source 0 dc 0 ac 1
xrtest rtest_source rtest 0 rppd w=1u l=10u
crtest rtest 0 1p
vrdc rdc_source 0 0.1
xrdc rdc_source 0 0 rppd w=1u l=10u

.control
* figures kept across analyses go into variables, because each analysis
* starts a plot of its own and reset drops the earlier ones
let half = 0.5 * vddc

op
let kelvin = v(kelvin)
let r_ohm = 0.1 / abs(i(vrdc))
let balance = v(vop0)
let settled = (balance gt 0.5) * (abs(v(vop0) - v(von0)) lt 1e-3)
let theory = sqrt(4 * 1.380649e-23 * kelvin * r_ohm)
set theory = "$&theory"
set settled = "$&settled"
alter vlatch_gate dc = $&balance

* rppd thermal noise
noise v(rtest) vrtest dec 10 1k 10k
setplot previous
let rppd_ratio = onoise_spectrum[0] / $theory
set rppd_ratio = "$&rppd_ratio"

* preamplifier: output noise over its whole band, sampled at sense enable
ac lin 1 1k 1k
let preamp_gain = abs(v(vop0) - v(von0))
set preamp_gain = "$&preamp_gain"
noise v(vop0,von0) vdl dec 20 1k 100G
let preamp_out = onoise_total
set preamp_out = "$&preamp_out"

* decision time of the latch, sense enable to q in the second read
tran 20p 10n
let decide = -1
meas tran decide trig v(sae) val=$&half rise=2 targ v(q0) val=$&half rise=1 td=6.9n

* latch input pair: two devices, over the band its integration leaves open
if decide gt 0
  let band = 1 / decide
  set band = "$&band"
  noise v(latch_drain) vlatch_gate dec 20 1k $band
  let latch_in = sqrt(2) * inoise_total
  let preamp_uv = 1e6 * $preamp_out / $preamp_gain
  let latch_uv = 1e6 * latch_in / $preamp_gain
  let noise_uv = sqrt(preamp_uv^2 + latch_uv^2)
  let band_ghz = $band / 1e9
  echo "rppd_noise_ratio = $rppd_ratio"
  if $settled
    echo "preamp_gain = $preamp_gain"
    echo "latch_band_ghz = $&band_ghz"
    echo "preamp_noise_uv = $&preamp_uv"
    echo "latch_noise_uv = $&latch_uv"
    echo "noise_uv = $&noise_uv"
  else
    echo "noise: preamplifier outputs not at balance, no figure"
  end
else
  echo "noise: no decision in the transient, no figure"
end
.endc
.end
