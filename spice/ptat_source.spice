.subckt ptat_source vdd vss pd pd_b i_ptat vgp_drive vgp ip_input ip_core wake wake_b

* bipolar core
XQ1 vss vss ptat_e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one unit, the converter's cell
XQ2_0 vss vss ptat_e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units for ln 8
XQ2_1 vss vss ptat_e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 vss vss ptat_e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 vss vss ptat_e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 vss vss ptat_e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 vss vss ptat_e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 vss vss ptat_e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 vss vss ptat_e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XRptat0 ptat_r ptat_r1 vss sky130_fd_pr__res_high_po w=2 l=3.16 $ unit of r_dac too, fifteen in series make 10.6 kohm
XRptat1 ptat_r1 ptat_r2 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRptat2 ptat_r2 ptat_r3 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRptat3 ptat_r3 ptat_r4 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRptat4 ptat_r4 ptat_r5 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRptat5 ptat_r5 ptat_r6 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRptat6 ptat_r6 ptat_r7 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRptat7 ptat_r7 ptat_r8 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRptat8 ptat_r8 ptat_r9 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRptat9 ptat_r9 ptat_r10 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRptat10 ptat_r10 ptat_r11 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRptat11 ptat_r11 ptat_r12 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRptat12 ptat_r12 ptat_r13 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRptat13 ptat_r13 ptat_r14 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRptat14 ptat_r14 ptat_e2 vss sky130_fd_pr__res_high_po w=2 l=3.16

* core sources, 10 units a branch
XMsource_e1_0 ptat_e1 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 ua unit, long for matching, vdsat 0.23 v in 0.79 v of room at ss -40 c
XMsource_e1_1 ptat_e1 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsource_e1_2 ptat_e1 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsource_e1_3 ptat_e1 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsource_e1_4 ptat_e1 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsource_e1_5 ptat_e1 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsource_e1_6 ptat_e1 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsource_e1_7 ptat_e1 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsource_e1_8 ptat_e1 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsource_e1_9 ptat_e1 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsource_r_0 ptat_r vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit
XMsource_r_1 ptat_r vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsource_r_2 ptat_r vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsource_r_3 ptat_r vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsource_r_4 ptat_r vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsource_r_5 ptat_r vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsource_r_6 ptat_r vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsource_r_7 ptat_r vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsource_r_8 ptat_r vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsource_r_9 ptat_r vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ptat copies
* separate unit instances, because one 20-finger device carries 17 % less than 20 units in the lvt model
XMip_input_0 ip_input vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units, 10 ua at 27 c
XMip_input_1 ip_input vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_input_2 ip_input vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_input_3 ip_input vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_input_4 ip_input vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_input_5 ip_input vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_input_6 ip_input vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_input_7 ip_input vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_input_8 ip_input vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_input_9 ip_input vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_input_10 ip_input vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_input_11 ip_input vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_input_12 ip_input vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_input_13 ip_input vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_input_14 ip_input vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_input_15 ip_input vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_input_16 ip_input vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_input_17 ip_input vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_input_18 ip_input vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_input_19 ip_input vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_core_0 ip_core vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units, 10 ua at 27 c
XMip_core_1 ip_core vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_core_2 ip_core vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_core_3 ip_core vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_core_4 ip_core vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_core_5 ip_core vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_core_6 ip_core vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_core_7 ip_core vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_core_8 ip_core vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_core_9 ip_core vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_core_10 ip_core vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_core_11 ip_core vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_core_12 ip_core vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_core_13 ip_core vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_core_14 ip_core vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_core_15 ip_core vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_core_16 ip_core vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_core_17 ip_core vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_core_18 ip_core vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip_core_19 ip_core vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* i_ptat diode
XMdiode_a i_ptat i_ptat vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units take 10 ua
XMdiode_b i_ptat i_ptat vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit

* ota tail
* the tail is a ptat copy, so the load diode tracks the units on vgp over temperature and the ota has no systematic offset
XMtail_source0 tail_bias vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sixteen units, 8 ua, so vgp slews with a 10 us supply ramp
XMtail_source1 tail_bias vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail_source2 tail_bias vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail_source3 tail_bias vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail_source4 tail_bias vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail_source5 tail_bias vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail_source6 tail_bias vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail_source7 tail_bias vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail_source8 tail_bias vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail_source9 tail_bias vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail_source10 tail_bias vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail_source11 tail_bias vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail_source12 tail_bias vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail_source13 tail_bias vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail_source14 tail_bias vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail_source15 tail_bias vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail_diode tail_bias tail_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long for matching with the tail
XMtail ota_tail tail_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1, 8 ua

* ota
* ptat_r drives the diode side, so the loop through the larger branch impedance is negative
* 1 mv at the pair input moves the gain range by 2.4 % at -40 c, so the pair and the loads are sized for matching
XMin_r ota_mirror ptat_r ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=320 l=8 nf=16 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ 0.15 mv offset sigma, weak inversion for tail room
XMin_e vgp_drive ptat_e1 ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=320 l=8 nf=16 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ matches in_r
XMload_diode ota_mirror ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit density, so its drain sits at vgp
XMload vgp_drive ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches the diode

* start-up
* sense rises once the core conducts, because one unit outruns a sink of about 0.3 ua from i_ptat
XMsense_up sense vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit
XMsense_down sense i_ptat vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1:32 of the diode, so the kick lets go near the cold branch current
XMkick_supply kick_supply pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the inverter in power-down
XMkick_p kick sense kick_supply vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMkick_n kick sense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XMkick_down kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ no start-up in power-down
XMstart vgp kick vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vgp low while the core is dead, l=2 to overshoot less

* wake window
* the ota inputs charge as one node and its mirror sits at vgp, so the pair cannot drag vgp as it turns on
XMtie_inputs ptat_e1 wake ptat_r vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtie_mirror ota_mirror wake_b vgp_drive vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vgp preset
* a constant 5 ua into eleven units holds them near their cold current, under the settled current when warmer
XMpreset_sink vgp_replica i_ptat preset_switch vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit of the i_ptat diode
XMpreset_switch preset_switch wake vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreplica0 vgp_replica vgp_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ptat unit
XMreplica1 vgp_replica vgp_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreplica2 vgp_replica vgp_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreplica3 vgp_replica vgp_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreplica4 vgp_replica vgp_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreplica5 vgp_replica vgp_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreplica6 vgp_replica vgp_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreplica7 vgp_replica vgp_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreplica8 vgp_replica vgp_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreplica9 vgp_replica vgp_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreplica10 vgp_replica vgp_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpreset_pass vgp_replica wake vgp_drive vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos, since vgp sits near 0.6 v when cold

* pd clamp
XMclamp vgp pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vgp to vdd in power-down

.ends ptat_source
