.subckt sense_amp dl dlb sae nbias margin q vop von vdd vss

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

* tail, 2N = 6 units of the bias diode (w 2.5u, l 2u), one instance each
xtail1 common nbias vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xtail2 common nbias vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xtail3 common nbias vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xtail4 common switched vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xtail5 common switched vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u
xtail6 common switched vss vss sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u

* margin switch, break before make
* Cross-coupled nor gates drive the pass device and the pull-down, so neither
* turns on before the other's gate is low and nbias is never shorted.
xmargin_p marginb margin vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmargin_n marginb margin vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpass_pa pass_mid margin vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpass_pb pass_on off_on pass_mid vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpass_na pass_on margin vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpass_nb pass_on off_on vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xoff_pa off_mid marginb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xoff_pb off_on pass_on off_mid vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xoff_na off_on marginb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xoff_nb off_on pass_on vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpass switched pass_on nbias vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xoff switched off_on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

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
