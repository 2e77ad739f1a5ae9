biorix offset: decision threshold of one sense amplifier by bisection on the input split
.csparam vddc={vdd}

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

xbias nbias vdd vdd 0 sense_bias
xsense dl dlb sae nbias margin q vop von vdd 0 sense_amp

* data lines through a kit resistor and the bitline's 50 fF
vdl dl_source 0 {vdd}
vdlb dlb_source 0 {vdd}
xrdl dl_source dl 0 rppd w=1u l=10u
xrdlb dlb_source dlb 0 rppd w=1u l=10u
cdl dl 0 50f
cdlb dlb 0 50f

* sense enable at 1 ns, margin low, through kit buffers
vsae sae_source 0 pwl(0 0 1n 0 1.1n {vdd})
xbuffer_sae sae sae_source vdrive 0 sg13g2_buf_1
vmargin margin_source 0 0
xbuffer_margin margin margin_source vdrive 0 sg13g2_buf_1

* output load: a kit flip-flop input and 10 fF
xload_ff load_q load_qb clk_low q vdrive vdrive 0 sg13g2_dfrbp_1
vclk_low clk_low 0 0
cq q 0 10f

.save v(q)

.control
* decision at 2.5 ns, dl above dlb for a positive split
let low = -0.06
let high = 0.06
let verdict = vector(2)

foreach side 0 1
  if $side eq 0
    let split = low
  else
    let split = high
  end
  let dl_level = vddc + split / 2
  let dlb_level = vddc - split / 2
  alter vdl dc = $&dl_level
  alter vdlb dc = $&dlb_level
  tran 60p 3n
  let q_end = -1
  meas tran q_end find v(q) at=2.5n
  let verdict[$side] = (q_end gt (vddc / 2)) - 2 * (q_end lt -0.5)
  destroy all
end

* the threshold must lie between the two ends
let bracketed = (verdict[0] eq 0) and (verdict[1] eq 1)
if bracketed
  let step = 0
  while step lt 10
    let middle = (low + high) / 2
    let dl_level = vddc + middle / 2
    let dlb_level = vddc - middle / 2
    alter vdl dc = $&dl_level
    alter vdlb dc = $&dlb_level
    tran 60p 3n
    let q_end = -1
    meas tran q_end find v(q) at=2.5n
    if q_end lt -0.5
      let bracketed = 0
      break
    end
    if q_end gt (vddc / 2)
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
end
if bracketed
  let offset_mv = 1000 * (low + high) / 2
  echo "offset_mv = $&offset_mv"
else
  echo "offset: threshold not bracketed within 60 mV or a decision failed, no figure"
end
.endc
.end
