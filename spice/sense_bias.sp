* specific current extractor after "Analog Integrated Circuits Design using the
* Inversion Coefficient", section 1.2.3. Every nmos is built from the unit
* device u (w 6u, l 0.5u), so Ib scales with the unit's Ispec per square:
* Ib = Ispec9*(A*ln(K)/2)^2*(1+sqrt(1-1/A))^2, K 4, A 2, Ib about 7 uA at tt
.subckt sense_bias nbias vdds vdd vss

* pmos mirror
xm2 nc pg vdd vdd sg13_lv_pmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xm4 pg pg vdd vdd sg13_lv_pmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xm6 vg pg vdd vdd sg13_lv_pmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xm8 nbias pg vdd vdd sg13_lv_pmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u

* weak-inversion pair, M1 is 8 units and the ratio reference of the input pair
xm1 n1 n1 vss vss sg13_lv_nmos w=48u l=0.5u ng=8 ad=13.92p as=13.92p pd=96.58u ps=96.58u
* K = 4, so VR = UT*ln(4) at vr
xm3 d3 n1 vr vss sg13_lv_nmos w=192u l=0.5u ng=32 ad=55.68p as=55.68p pd=384.58u ps=384.58u

* cascode holding the drain of M3 at the drain of M1. Without it d3 follows the
* supply, and drain-induced barrier lowering at l 0.5u moved Ib by 40 % over 1.08 to 1.32 V
xm1c nc nc n1 vss sg13_lv_nmos w=48u l=0.5u ng=8 ad=13.92p as=13.92p pd=96.58u ps=96.58u
xm3c pg nc d3 vss sg13_lv_nmos w=48u l=0.5u ng=8 ad=13.92p as=13.92p pd=96.58u ps=96.58u

* M7 in conduction, A = 2: two strings of four units
xm7a vr vg m7a vss sg13_lv_nmos w=6u l=0.5u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xm7b m7a vg m7b vss sg13_lv_nmos w=6u l=0.5u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xm7c m7b vg m7c vss sg13_lv_nmos w=6u l=0.5u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xm7d m7c vg vss vss sg13_lv_nmos w=6u l=0.5u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xm7e vr vg m7e vss sg13_lv_nmos w=6u l=0.5u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xm7f m7e vg m7f vss sg13_lv_nmos w=6u l=0.5u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xm7g m7f vg m7g vss sg13_lv_nmos w=6u l=0.5u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xm7h m7g vg vss vss sg13_lv_nmos w=6u l=0.5u ad=1.74p as=1.74p pd=12.58u ps=12.58u

* M9 diode, four units in series (W/L 3/1)
xm9a vg vg m9a vss sg13_lv_nmos w=6u l=0.5u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xm9b m9a vg m9b vss sg13_lv_nmos w=6u l=0.5u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xm9c m9b vg m9c vss sg13_lv_nmos w=6u l=0.5u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xm9d m9c vg vss vss sg13_lv_nmos w=6u l=0.5u ad=1.74p as=1.74p pd=12.58u ps=12.58u

* bias line diode, the tail unit (l 2u keeps the drain-voltage error of the
* tail copies near 10 %), mirrored 2N times in every tail
xmb nbias nbias vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u
cnbias nbias vss 25f

* start-up detector: the mirror copy (Ib, 3.9 uA at ss_cold) must beat the weak
* pull-down (1.9 to 2.6 uA) before st rises and releases the injector
xmdet st pg vdd vdd sg13_lv_pmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmweak st vdd vss vss sg13_lv_nmos w=0.15u l=10u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* injectors, the only devices on vdds, off once st is high. Both gates must be fed:
* current into nc alone leaves M7 off, so vr floats up and M3 stays off
xmstart nc st vdds vdds sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmstart_vg vg st vdds vdds sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u
.ends
