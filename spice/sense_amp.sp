.subckt sense_amp dl dlb sae nbias margin q vop von vdd vss

* input pair, N = 3 (each device carries 3 Ib). W/L 15 = N*(IC1/ICx)*W1/L1 with the
* extractor's M1 (W1/L1 40, IC1 0.175 from its equations), so ICx is 1.4 by geometry;
* drain-voltage errors in the extractor and mirrors put it at 2.3 at tt. 3.75 um2 each
* for offset, l 0.5u as M1. gds*R is about 0.27 at tt, which the gmid testbench removes
xin_dl von dl common vss sg13_lv_nmos w=7.5u l=0.5u ad=2.175p as=2.175p pd=15.58u ps=15.58u
xin_dlb vop dlb common vss sg13_lv_nmos w=7.5u l=0.5u ad=2.175p as=2.175p pd=15.58u ps=15.58u

* rppd loads, about 10 kohm: ID*R about 0.25 V keeps the pair saturated with its gates at VDD
xload_p vdd vop vss rppd w=1u l=40u
xload_n vdd von vss rppd w=1u l=40u
cvop vop vss 2f
cvon von vss 2f

* tail, 2N = 6 units of the bias diode (w 2.5u, l 2u), one instance each
xtail1 common nbias vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xtail2 common nbias vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xtail3 common nbias vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xtail4 common switched vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xtail5 common switched vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xtail6 common switched vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u

* margin switch: the pass device opens before the pull-down can load nbias
xmargin_p marginb margin vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmargin_n marginb margin vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpass switched marginb nbias vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xoff switched margin vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* strongarm latch, precharged high while sae is low
xsa_tail sa_common sae vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* 0.8 um2 each, about 6 mV sigma before the preamplifier gain
xsa_inp sa_p vop sa_common vss sg13_lv_nmos w=4u l=0.2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xsa_inn sa_n von sa_common vss sg13_lv_nmos w=4u l=0.2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xsa_np outm outp sa_p vss sg13_lv_nmos w=2u l=0.3u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xsa_nn outp outm sa_n vss sg13_lv_nmos w=2u l=0.3u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xsa_pp outm outp vdd vdd sg13_lv_pmos w=2u l=0.3u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xsa_pn outp outm vdd vdd sg13_lv_pmos w=2u l=0.3u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpre_outm outm sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xpre_outp outp sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xpre_p sa_p sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xpre_n sa_n sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* equal inverter loads on both latch outputs, so the stored state cannot bias the decision
xbuffer_m_p set outm vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xbuffer_m_n set outm vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xbuffer_p_p reset outp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xbuffer_p_n reset outp vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* nor sr latch, set when outm falls (dl above dlb)
xset_pa set_mid set vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xset_pb heldb held set_mid vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xset_na heldb set vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xset_nb heldb held vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xreset_pa reset_mid reset vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xreset_pb held heldb reset_mid vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xreset_na held reset vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xreset_nb held heldb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* output inverter
xout_p q heldb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xout_n q heldb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
.ends
