* 6t bitcell, stored 1 is bl high
.subckt bitcell bl blb wl vdd vss

* cross-coupled inverters
xpd_l q qb vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ cell ratio 2
xpd_r qb q vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ cell ratio 2
* the pull-ups are long because at minimum length they alone would leak half of the 2 nA a bit
* allowed at ff_hot. the nmos stay at 0.13 um, since their leakage rises with length in this kit.
xpu_l q qb vdd vdd sg13_lv_pmos w=0.2u l=0.2u ad=0.058p as=0.058p pd=0.98u ps=0.98u
xpu_r qb q vdd vdd sg13_lv_pmos w=0.2u l=0.2u ad=0.058p as=0.058p pd=0.98u ps=0.98u

* access devices
xpg_l bl wl q vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u
xpg_r blb wl qb vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u
.ends
