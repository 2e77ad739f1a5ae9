* the drawn sense-amplifier row: eight amplifiers at their own pitch and the
* bias at the left end. Its wires are extracted, so it carries no wire estimates.
* nbias leaves the row for the replica's copy of the input pair
.subckt sense_row dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7
+ dlb0 dlb1 dlb2 dlb3 dlb4 dlb5 dlb6 dlb7 sae ten margin sleep
+ q0 q1 q2 q3 q4 q5 q6 q7
+ vop0 vop1 vop2 vop3 vop4 vop5 vop6 vop7
+ von0 von1 von2 von3 von4 von5 von6 von7 nbias vdd vdds vss
xbias nbias sleep vdds vdd vss sense_bias
xamp0 dl0 dlb0 sae nbias ten margin q0 vop0 von0 vdd vss sense_amp
xamp1 dl1 dlb1 sae nbias ten margin q1 vop1 von1 vdd vss sense_amp
xamp2 dl2 dlb2 sae nbias ten margin q2 vop2 von2 vdd vss sense_amp
xamp3 dl3 dlb3 sae nbias ten margin q3 vop3 von3 vdd vss sense_amp
xamp4 dl4 dlb4 sae nbias ten margin q4 vop4 von4 vdd vss sense_amp
xamp5 dl5 dlb5 sae nbias ten margin q5 vop5 von5 vdd vss sense_amp
xamp6 dl6 dlb6 sae nbias ten margin q6 vop6 von6 vdd vss sense_amp
xamp7 dl7 dlb7 sae nbias ten margin q7 vop7 von7 vdd vss sense_amp
.ends

.subckt sense_amp dl dlb sae nbias ten margin q vop von vdd vss

* input pair, N = 3 (each device carries 3 Ib), 4 um2 each and l 0.5u as M1.
* W/L 16 = N*(IC1/ICx)*W1/L1 with the extractor's M1 (W1/L1 96, IC1 0.10 at tt),
* so ICx is 1.9. gds*R is about 0.17 at tt, which the gmid testbench removes
xin_dl von dl common vss sg13_lv_nmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xin_dlb vop dlb common vss sg13_lv_nmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.58u ps=16.58u

* rppd loads, about 7.3 kohm
* The pair's gates sit at VDD, so its drain-source voltage is VGS - ID*R. A drop
* of 0.17 V at tt leaves 0.15 V across the pair at ff with high-side resistors,
* where VGS is least and R most.
xload_p vdd vop vss rppd w=1u l=28u
xload_n vdd von vss rppd w=1u l=28u
* mim, 40 fF each: halves the latch's kickback onto vop and von
xcap_vop vop vss cap_cmim w=5.1u l=5.1u
xcap_von von vss cap_cmim w=5.1u l=5.1u

* tail, 2N = 6 units of the bias diode (w 2.5u, l 2u), one instance each.
* Every gate stays on nbias. The switches sit in the drains, so neither the
* read enable nor margin moves the tail's channel charge onto nbias
xtail1 tail_half nbias vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xtail2 tail_half nbias vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xtail3 tail_half nbias vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xtail4 tail_margin nbias vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xtail5 tail_margin nbias vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xtail6 tail_margin nbias vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u

* tail switches, about 10 mV across each at ss_cold
xswitch_half common ten tail_half vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xswitch_margin common ten_full tail_margin vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* ten_full = ten and not margin
xten_inv_p tenb ten vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xten_inv_n tenb ten vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xfull_pa full_mid tenb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xfull_pb ten_full margin full_mid vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xfull_na ten_full tenb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xfull_nb ten_full margin vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* strongarm latch, precharged high while sae is low
xsa_tail sa_common sae vss vss sg13_lv_nmos w=4.5u l=0.13u ad=1.305p as=1.305p pd=9.58u ps=9.58u
* input devices 5.4 um2 each
xsa_inp sa_p vop sa_common vss sg13_lv_nmos w=18u l=0.3u ad=5.22p as=5.22p pd=36.58u ps=36.58u
xsa_inn sa_n von sa_common vss sg13_lv_nmos w=18u l=0.3u ad=5.22p as=5.22p pd=36.58u ps=36.58u
* neutralization: each input's gate sees the other side's drain through the overlap of
* a shorted device, so the latch's drain swing couples back as common mode
xneutral_p sa_n vop sa_n vss sg13_lv_nmos w=13.5u l=0.13u ad=3.915p as=3.915p pd=27.58u ps=27.58u
xneutral_n sa_p von sa_p vss sg13_lv_nmos w=13.5u l=0.13u ad=3.915p as=3.915p pd=27.58u ps=27.58u
* cross-coupled pairs l 0.3u, as long as the resolve time at ss_cold allows
xsa_np outm outp sa_p vss sg13_lv_nmos w=9u l=0.3u ad=2.61p as=2.61p pd=18.58u ps=18.58u
xsa_nn outp outm sa_n vss sg13_lv_nmos w=9u l=0.3u ad=2.61p as=2.61p pd=18.58u ps=18.58u
xsa_pp outm outp vdd vdd sg13_lv_pmos w=6u l=0.3u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xsa_pn outp outm vdd vdd sg13_lv_pmos w=6u l=0.3u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xpre_outm outm sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xpre_outp outp sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xpre_p sa_p sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xpre_n sa_n sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* equal inverter loads on both latch outputs
xbuffer_m_p set outm vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xbuffer_m_n set outm vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xbuffer_p_p reset outp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xbuffer_p_n reset outp vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* nor sr latch, set when outm falls (dl above dlb)
xset_pa set_mid set vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xset_pb heldb held set_mid vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xset_na heldb set vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xset_nb heldb held vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
* the wider reset_nb keeps a slow supply ramp from leaving the latch at balance with
* both inverters conducting; it does not set q, undefined until the first read
xreset_pa reset_mid reset vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xreset_pb held heldb reset_mid vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xreset_na held reset vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xreset_nb held heldb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* output inverter
xout_p q heldb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xout_n q heldb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
.ends

* specific current extractor after "Analog Integrated Circuits Design using the
* Inversion Coefficient", section 1.2.3. Every nmos is built from the unit
* device u (w 6u, l 0.5u), so Ib scales with the unit's Ispec per square:
* Ib = Ispec9*(A*ln(K)/2)^2*(1+sqrt(1-1/A))^2, K 4, A 2, Ib about 7 uA at tt
.subckt sense_bias nbias sleep vdds vdd vss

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

* start-up detector: the mirror copy (Ib, 3.9 uA at ss_cold) must beat the weak
* pull-down (1.9 to 2.6 uA) before st rises and releases the injector
xmdet st pg vdd vdd sg13_lv_pmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmweak st awake vss vss sg13_lv_nmos w=0.15u l=10u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* injectors, the only devices on vdds, off once st is high. Both gates must be fed:
* current into nc alone leaves M7 off, so vr floats up and M3 stays off
xmstart nc st vdds vdds sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmstart_vg vg st vdds vdds sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* sleep: mirror, extractor and bias line off, injectors held off. The weak
* pull-down turns off too, so st rests high with no current; on waking it
* pulls st low and the injectors restart the loop
xawake_p awake sleep vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xawake_n awake sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xsleep_pg pg awake vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xsleep_st st awake vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xsleep_vg vg sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xsleep_nbias nbias sleep vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends
