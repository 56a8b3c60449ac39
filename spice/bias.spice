.subckt bias vdd vss ibias pd pd_b i_ptat i_converter i_core i_buffer ip_core vgp dac_out dac_dump vgc wake wake_b

* pd inverter
XMinv_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic, slow edges are fine
XMinv_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* ibias diode
XMdiode_a ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two units, about 0.6 v at 20 ua
XMdiode_b ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ second unit

* half copy into the pmos diode
XMsink pgate ibias sink_sw vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unit of the diode, 10 ua
XMsink_sw sink_sw pd_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the leg in power-down, 10 mv drop
XMpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vov about 0.15 v at 10 ua

* pd clamp
XMclamp pgate pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the gate line to vdd when pd is high

* 10 ua copies
XMptat i_ptat pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
XMconverter i_converter pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
XMcore i_core pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
XMbuffer i_buffer pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode

* wake window
* a small copy charges the timer from release, and wake stays high until the timer passes the nor threshold
XMtimer_charge timer pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.6 ua
XCtimer timer vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ 0.9 pf, a window of 1.4 us at tt
XMtimer_reset timer pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnor_p1 nor_mid pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnor_p2 wake timer nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnor_n1 wake pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMnor_n2 wake timer vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMwake_p wake_b wake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwake_n wake_b wake vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* late part of the window
* a skewed inverter on the timer raises late once the timer passes about 0.5 v, 0.7 to 1.1 us into the window
XMlate_b_p late_b timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, for a low threshold
XMlate_b_n late_b timer vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlate_p late late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlate_n late late_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* vgc preset
* early in the window a loop of forcing units holds vgc at its code-0 level, and late in it a replica
* converter moves vgc to the word's level; both sense vgc itself and drive it through the follower
* preset_on follows wake_b, so the sink and the reset switch only after the pass has opened
XMpreset_on_p preset_on wake_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpreset_on_n preset_on wake_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* code-0 loop
XMpreset_sink0 vgc_replica ip_core preset_switch vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 ua, a finger of the core's ptat diode
XMpreset_sink1 vgc_replica ip_core preset_switch vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMpreset_switch preset_switch preset_on preset_early vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpreset_early preset_early late_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreplica0 replica_switch vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twenty forcing units at the code-0 density of the two fingers
XMreplica1 replica_switch vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica2 replica_switch vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica3 replica_switch vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica4 replica_switch vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica5 replica_switch vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica6 replica_switch vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica7 replica_switch vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica8 replica_switch vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica9 replica_switch vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica10 replica_switch vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica11 replica_switch vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica12 replica_switch vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica13 replica_switch vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica14 replica_switch vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica15 replica_switch vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica16 replica_switch vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica17 replica_switch vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica18 replica_switch vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica19 replica_switch vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica_late replica_late late replica_switch vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMreplica_off replica_drain wake_b replica_late vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlevel replica_drain replica_drain vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the units' drains near the emitters' 0.63 to 0.88 v, since at vsd = vsg they set vgc 30 mv low
XMlevel_copy replica_return replica_drain vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn_diode0 replica_return replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn_diode1 replica_return replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn_diode2 replica_return replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn_diode3 replica_return replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn_diode4 replica_return replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn_diode5 replica_return replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn_diode6 replica_return replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn_diode7 replica_return replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn_diode8 replica_return replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn_diode9 replica_return replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn_diode10 replica_return replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn_diode11 replica_return replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn_diode12 replica_return replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn_diode13 replica_return replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn_diode14 replica_return replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn_diode15 replica_return replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn_diode16 replica_return replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn_diode17 replica_return replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn_diode18 replica_return replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn_diode19 replica_return replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn0 vgc_replica replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn1 vgc_replica replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn2 vgc_replica replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn3 vgc_replica replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn4 vgc_replica replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn5 vgc_replica replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn6 vgc_replica replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn7 vgc_replica replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn8 vgc_replica replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn9 vgc_replica replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn10 vgc_replica replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn11 vgc_replica replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn12 vgc_replica replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn13 vgc_replica replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn14 vgc_replica replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn15 vgc_replica replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn16 vgc_replica replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn17 vgc_replica replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn18 vgc_replica replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreturn19 vgc_replica replica_return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica converter
* a ptat unit and two forcing units on two pnp each, with bases on the dac's taps, repeat the converter
* at its own densities
XMmini_ref mini_ref_feed vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ptat unit
XMmini_ref_switch mini_ref wake_b mini_ref_feed vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQmini_ref0 vss dac_out mini_ref sky130_fd_pr__pnp_05v5_W3p40L3p40
XQmini_ref1 vss dac_out mini_ref sky130_fd_pr__pnp_05v5_W3p40L3p40
XMmini_force0 mini_force_feed vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ forcing unit
XMmini_force1 mini_force_feed vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMmini_force_switch mini_out wake_b mini_force_feed vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 14 ua at code 63
XQmini_out0 vss dac_dump mini_out sky130_fd_pr__pnp_05v5_W3p40L3p40
XQmini_out1 vss dac_dump mini_out sky130_fd_pr__pnp_05v5_W3p40L3p40
XMmini_tail mini_tail follow_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 ua
XRmini_out mini_tail mini_source_out vss sky130_fd_pr__res_high_po w=0.35 l=1.75 $ 10 kohm, so the pair slews its 10 ua at the gm of 4 ua
XRmini_ref mini_tail mini_source_ref vss sky130_fd_pr__res_high_po w=0.35 l=1.75
XMmini_in_out mini_mirror mini_out mini_source_out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, since the emitters sit at 0.63 v when hot
XMmini_in_ref mini_output mini_ref mini_source_ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMmini_diode mini_mirror mini_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, saturated with vgc_replica 0.17 v under vdd
XMmini_load mini_output mini_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMmini_connect mini_output late_b vgc_replica vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ connects late, once the mirror has settled

* preset node
XMreplica_reset vgc_replica preset_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vgc_replica starts the window at vdd
XCreplica vgc_replica vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pf, dominant pole of the replica converter
XCreplica_early replica_early vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pf more for the code-0 loop
XMreplica_early vgc_replica late replica_early vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vgc follower
* the converter ota sinks or sources a few ua on vgc in the window, so the preset node only sets the level
XMfollow_feed_switch follow_feed wake_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feed only in the window
XMfollow_feed0 follow_bias pgate follow_feed vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua copies
XMfollow_feed1 follow_bias pgate follow_feed vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfollow_diode0 follow_bias follow_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMfollow_diode1 follow_bias follow_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMfollow_tail0 follow_source follow_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units, 80 ua, so the ota current moves vgc_follow by about 3 mv
XMfollow_tail1 follow_source follow_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMfollow_tail2 follow_source follow_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMfollow_tail3 follow_source follow_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMfollow_tail4 follow_source follow_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMfollow_tail5 follow_source follow_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMfollow_tail6 follow_source follow_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMfollow_tail7 follow_source follow_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMfollow_in_replica0 follow_mirror vgc_replica follow_source vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ nmos pair, since vgc runs up to vdd - 0.17 v
XMfollow_in_replica1 follow_mirror vgc_replica follow_source vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMfollow_in_replica2 follow_mirror vgc_replica follow_source vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMfollow_in_replica3 follow_mirror vgc_replica follow_source vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMfollow_in_out0 vgc_follow vgc_follow follow_source vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMfollow_in_out1 vgc_follow vgc_follow follow_source vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMfollow_in_out2 vgc_follow vgc_follow follow_source vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMfollow_in_out3 vgc_follow vgc_follow follow_source vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMfollow_supply follow_top wake_b vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ standard vt, so the lvt loads cannot leak into vgc through the pass outside the window
XMfollow_diode_p0 follow_mirror follow_mirror follow_top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight units a side, so the load stays saturated with vgc 0.17 v under vdd
XMfollow_diode_p1 follow_mirror follow_mirror follow_top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfollow_diode_p2 follow_mirror follow_mirror follow_top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfollow_diode_p3 follow_mirror follow_mirror follow_top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfollow_diode_p4 follow_mirror follow_mirror follow_top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfollow_diode_p5 follow_mirror follow_mirror follow_top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfollow_diode_p6 follow_mirror follow_mirror follow_top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfollow_diode_p7 follow_mirror follow_mirror follow_top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfollow_load0 vgc_follow follow_mirror follow_top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfollow_load1 vgc_follow follow_mirror follow_top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfollow_load2 vgc_follow follow_mirror follow_top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfollow_load3 vgc_follow follow_mirror follow_top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfollow_load4 vgc_follow follow_mirror follow_top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfollow_load5 vgc_follow follow_mirror follow_top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfollow_load6 vgc_follow follow_mirror follow_top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfollow_load7 vgc_follow follow_mirror follow_top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpreset_pass vgc_follow wake_b vgc vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=8 ad=13.92 as=13.92 pd=108.64 ps=108.64 $ lvt and wide, because vgc sits near 1 v at ss_cold and the ota draws a few ua through it

.ends bias
