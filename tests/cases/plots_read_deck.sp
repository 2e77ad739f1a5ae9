plots test deck
.control
run
let reached = 0
let complete = reached ge 1.80990e-07
meas tran t_c5b0 trig v(clk) val=half rise=1 td=59.00n targ v(q0) val=half rise=1 td=60.00n
meas tran t_c5b1 trig v(clk) val=half rise=1 td=59.00n targ v(q1) val=half fall=1 td=60.00n
meas tran t_c9b0 trig v(clk) val=half rise=1 td=99.00n targ v(q0) val=half fall=1 td=100.00n
meas tran t_c12b0 trig v(clk) val=half rise=1 td=129.00n targ v(q0) val=half rise=1 td=130.00n
.endc
.end
