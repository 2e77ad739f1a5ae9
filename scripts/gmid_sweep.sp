gmid sweep: unit device at tt and 27 C, and the input pair's operating point
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../spice/sense_row.sp
.temp 27
.param vdd=1.2

* unit device in saturation, drain at half the supply
vgate gate 0 0
vdrain drain 0 0.6
xunit drain gate 0 0 sg13_lv_nmos w=6u l=0.5u ad=1.74p as=1.74p pd=12.58u ps=12.58u

* bias and one sense amplifier at balance, margin low, sense enable low
vdd vdd 0 {vdd}
xbias nbias 0 vdd vdd 0 sense_bias
xsense dl dlb 0 nbias vdd 0 q vop von vdd 0 sense_amp
vdl dl 0 {vdd}
vdlb dlb 0 {vdd}
.nodeset v(xsense.held)=0 v(xsense.heldb)=1.2

.control
set wr_singlescale
op
let pair_id = @n.xsense.xin_dl.nsg13_lv_nmos[ids]
let pair_gm = @n.xsense.xin_dl.nsg13_lv_nmos[gm]
let pair_gds = @n.xsense.xin_dl.nsg13_lv_nmos[gds]
let load_drop = 1.2 - v(von)
echo "pair_id $&pair_id" > pair_op.txt
echo "pair_gm $&pair_gm" >> pair_op.txt
echo "pair_gds $&pair_gds" >> pair_op.txt
echo "load_drop $&load_drop" >> pair_op.txt
dc vgate 0 1.2 2m
let id = -i(vdrain)
wrdata unit_sweep.txt id
.endc
.end
