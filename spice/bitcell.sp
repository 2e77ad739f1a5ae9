* 6t bitcell
.subckt bitcell bl blb wl vdd vss

* cross-coupled inverters
xpd_l q qb vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
xpu_l q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.044p as=0.044p pd=0.88u ps=0.88u
xpd_r qb q vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
xpu_r qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.044p as=0.044p pd=0.88u ps=0.88u

* access devices
xpg_l bl wl q vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u
xpg_r blb wl qb vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u
.ends
