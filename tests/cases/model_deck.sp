biorix test deck
.include benches/row_nodeset.inc
.include spice/biorix.sp
vdd vdd 0 {vdd}
.save v(xrow.xamp3.outp)
.end
