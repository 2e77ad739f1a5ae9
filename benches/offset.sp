biorix offset: decision threshold of one amplifier of the sense-amplifier row by bisection on the input split
.csparam vddc={vdd}

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* amplifier 3 is read; the other seven see precharged data lines, as in a read
xrow dl0 dl1 dl2 dl dl4 dl5 dl6 dl7 dlb0 dlb1 dlb2 dlb dlb4 dlb5 dlb6 dlb7 sae margin
+ q0 q1 q2 q q4 q5 q6 q7 vop0 vop1 vop2 vop3 vop4 vop5 vop6 vop7
+ von0 von1 von2 von3 von4 von5 von6 von7 vdd vdd 0 sense_row

* data lines through a kit resistor and the bitline's 50 fF
vdl dl_source 0 {vdd}
vdlb dlb_source 0 {vdd}
xrdl dl_source dl 0 rppd w=1u l=10u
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

* sense enable at 1 ns, margin low, through kit buffers; sae's buffer has
* about the pull-up of the timing block's nor, which drives the whole row
vsae sae_source 0 pwl(0 0 1n 0 1.1n {vdd})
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

.save v(q)

.control
* decision read at 3.5 ns, well after q settles at every corner, so that the
* figure is the static offset; dl above dlb for a positive split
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
  tran 60p 4n
  let q_end = -1
  meas tran q_end find v(q) at=3.5n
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
    tran 60p 4n
    let q_end = -1
    meas tran q_end find v(q) at=3.5n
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
