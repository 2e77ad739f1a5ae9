* The cells of bench model
.subckt dff d clk q qb vdd vss
x1 q d vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt row_decoder a wl vdd vss
xflop a clk q qb vdd vss dff
.ends
.SUBCKT DFF d clk q qb vdd vss
x2 q d vss vss sg13_lv_nmos w=2u l=0.13u
.ends
