biorix preamp: operating point and gain of one preamplifier at balance
.csparam vddc={vdd}
.include benches/row_nodeset.inc

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* the row, amplifier 3 measured, the others at balance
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

* data lines through a kit resistor and the bitline's 50 fF
vdl dl_source 0 {vdd}
vdlb dlb_source 0 {vdd}
xrdl dl_source dl 0 rppd w=1u l=10u
xrdlb dlb_source dlb 0 rppd w=1u l=10u
cdl dl 0 50f
cdlb dlb 0 50f

* sense enable and margin low, through kit buffers
vlow low_source 0 0
xbuffer_sae sae low_source vdrive 0 sg13g2_buf_1
xbuffer_margin margin low_source vdrive 0 sg13g2_buf_1
xload_q load_q q vdrive 0 sg13g2_inv_1

.control
let raised = vddc + 0.005
let lowered = vddc - 0.005
let output_up = 0
let pair_vds_mv = 0
let load_drop_mv = 0
let gain = 0

* at balance, then 10 mV of split each way
op
let pair_vds_mv = 1000 * (v(von) - v(xrow.xamp3.common))
let load_drop_mv = 1000 * (vddc - v(von))
alter vdl dc = $&raised
alter vdlb dc = $&lowered
op
let output_up = v(vop) - v(von)
alter vdl dc = $&lowered
alter vdlb dc = $&raised
op
let gain = (output_up - (v(vop) - v(von))) / 0.02
echo "pair_vds_mv = $&pair_vds_mv"
echo "load_drop_mv = $&load_drop_mv"
echo "gain = $&gain"
.endc
.end
