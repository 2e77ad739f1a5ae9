* specific current extractor after "Analog Integrated Circuits Design using the
* Inversion Coefficient", section 1.2.3. Every nmos is built from the unit
* device u (w 2.5u, l 0.5u), so Ib scales with the unit's Ispec per square:
* Ib = Ispec9*(A*ln(K)/2)^2*(1+sqrt(1-1/A))^2, K 4, A 2, IC9 5.6, Ib about 5.5 uA at tt
.subckt sense_bias nbias vdds vdd vss

* pmos mirror, l 1u for matching at unequal drain voltages
xm2 n1 pg vdd vdd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xm4 pg pg vdd vdd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xm6 vg pg vdd vdd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xm8 nbias pg vdd vdd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* weak-inversion pair, M1 is 8 units (IC1 0.175 by the equations, 0.26 at tt) and the
* ratio reference of the input pair
xm1 n1 n1 vss vss sg13_lv_nmos w=20u l=0.5u ng=8 ad=5.8p as=5.8p pd=40.58u ps=40.58u
* K = 4, so VR = UT*ln(4) at vr
xm3 pg n1 vr vss sg13_lv_nmos w=80u l=0.5u ng=32 ad=23.2p as=23.2p pd=160.58u ps=160.58u

* M7 in conduction, A = 2: two strings of four units
xm7a vr vg m7a vss sg13_lv_nmos w=2.5u l=0.5u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xm7b m7a vg m7b vss sg13_lv_nmos w=2.5u l=0.5u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xm7c m7b vg m7c vss sg13_lv_nmos w=2.5u l=0.5u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xm7d m7c vg vss vss sg13_lv_nmos w=2.5u l=0.5u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xm7e vr vg m7e vss sg13_lv_nmos w=2.5u l=0.5u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xm7f m7e vg m7f vss sg13_lv_nmos w=2.5u l=0.5u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xm7g m7f vg m7g vss sg13_lv_nmos w=2.5u l=0.5u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xm7h m7g vg vss vss sg13_lv_nmos w=2.5u l=0.5u ad=0.725p as=0.725p pd=5.58u ps=5.58u

* M9 diode in strong inversion, four units in series (W/L 5/4)
xm9a vg vg m9a vss sg13_lv_nmos w=2.5u l=0.5u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xm9b m9a vg m9b vss sg13_lv_nmos w=2.5u l=0.5u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xm9c m9b vg m9c vss sg13_lv_nmos w=2.5u l=0.5u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xm9d m9c vg vss vss sg13_lv_nmos w=2.5u l=0.5u ad=0.725p as=0.725p pd=5.58u ps=5.58u

* bias line diode, the tail unit (l 2u keeps the drain-voltage error of the
* tail copies near 10 %), mirrored 2N times in every tail
xmb nbias nbias vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u
cnbias nbias vss 25f

* start-up detector: the mirror copy (Ib) must beat the weak pull-down (under 1 uA
* at ff_hot) before st rises and releases the injector
xmdet st pg vdd vdd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmweak st vdd vss vss sg13_lv_nmos w=0.15u l=10u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* injectors, the only devices on vdds, off once st is high. Both gates must be fed:
* current into n1 alone leaves M7 off, so vr floats up and M3 stays off
xmstart n1 st vdds vdds sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmstart_vg vg st vdds vdds sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u
.ends
