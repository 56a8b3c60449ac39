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
* sense rises once the core conducts, because one unit outruns a sink of about 0.08 ua from i_ptat
XMsense_up sense vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit
XMsense_down sense i_ptat vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1:128 of the diode, under a third of the unit at ff, -40 c, high r, so a settled loop keeps the kick off
XMkick_supply kick_window pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the inverter in power-down
XMkick_window kick_supply wake kick_window vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ and in the window, where the buffer sets vgp
XMkick_p kick sense kick_supply vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMkick_n kick sense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XMkick_down kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ no start-up in power-down
XMkick_held kick wake vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor in the window
XMstart vgp kick vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vgp low while the core is dead, l=2 to overshoot less

* wake window
* the ota inputs charge as one node and its mirror sits at vgp, so the pair cannot drag vgp as it turns on
XMtie_inputs ptat_e1 wake ptat_r vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtie_mirror ota_mirror wake_b vgp_drive vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica loop
* a small delta-vbe loop at the unit density settles in a few hundred ns and draws current only in the window
* its vgp_target follows the settled vgp over process and temperature, which no constant preset can
XQrep1 vss vss rep_e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ the loop's own cell
XQrep2_0 vss vss rep_e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQrep2_1 vss vss rep_e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQrep2_2 vss vss rep_e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQrep2_3 vss vss rep_e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQrep2_4 vss vss rep_e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQrep2_5 vss vss rep_e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQrep2_6 vss vss rep_e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQrep2_7 vss vss rep_e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XRrep0 rep_r rep_r1 vss sky130_fd_pr__res_high_po w=2 l=3.16 $ thirty units at half the branch current keep the unit density
XRrep1 rep_r1 rep_r2 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep2 rep_r2 rep_r3 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep3 rep_r3 rep_r4 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep4 rep_r4 rep_r5 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep5 rep_r5 rep_r6 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep6 rep_r6 rep_r7 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep7 rep_r7 rep_r8 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep8 rep_r8 rep_r9 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep9 rep_r9 rep_r10 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep10 rep_r10 rep_r11 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep11 rep_r11 rep_r12 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep12 rep_r12 rep_r13 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep13 rep_r13 rep_r14 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep14 rep_r14 rep_r15 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep15 rep_r15 rep_r16 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep16 rep_r16 rep_r17 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep17 rep_r17 rep_r18 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep18 rep_r18 rep_r19 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep19 rep_r19 rep_r20 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep20 rep_r20 rep_r21 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep21 rep_r21 rep_r22 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep22 rep_r22 rep_r23 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep23 rep_r23 rep_r24 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep24 rep_r24 rep_r25 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep25 rep_r25 rep_r26 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep26 rep_r26 rep_r27 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep27 rep_r27 rep_r28 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep28 rep_r28 rep_r29 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRrep29 rep_r29 rep_e2 vss sky130_fd_pr__res_high_po w=2 l=3.16
XMrep_e1_0 rep_e1 vgp_target vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ five ptat units a branch, 2.5 ua at 27 c
XMrep_e1_1 rep_e1 vgp_target vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep_e1_2 rep_e1 vgp_target vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep_e1_3 rep_e1 vgp_target vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep_e1_4 rep_e1 vgp_target vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep_r_0 rep_r vgp_target vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep_r_1 rep_r vgp_target vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep_r_2 rep_r vgp_target vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep_r_3 rep_r vgp_target vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep_r_4 rep_r vgp_target vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep_tail_source0 rep_tail_bias vgp_target vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 ua tail
XMrep_tail_source1 rep_tail_bias vgp_target vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep_tail_source2 rep_tail_bias vgp_target vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep_tail_source3 rep_tail_bias vgp_target vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep_tail_diode rep_tail_bias rep_tail_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrep_tail rep_ota_tail rep_tail_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrep_in_r rep_mirror rep_r rep_ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ small gates, so the emitters charge in about 0.1 us
XMrep_in_e vgp_target rep_e1 rep_ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMrep_load_diode0 rep_mirror rep_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit density, as in the main loop
XMrep_load_diode1 rep_mirror rep_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep_load0 vgp_target rep_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep_load1 vgp_target rep_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica start-up
* the kick lets go at the main kick's ratio, so that an overshoot of the loop does not fire it again
XMrep_sense_up rep_sense vgp_target vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep_sense_down rep_sense i_ptat vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1:128 of the diode
XMrep_kick_supply rep_kick_supply wake_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrep_kick_p rep_kick rep_sense rep_kick_supply vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrep_kick_n rep_kick rep_sense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrep_kick_down rep_kick wake_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrep_start vgp_target rep_kick vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=4 to take vgp_target less far past its level
XMrep_clamp vgp_target wake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off outside the window

* vgp buffer
* a unity-gain follower drives the 40 pf of vgp to vgp_target in the window, on 60 ua from i_ptat
XMbuf_sink0 buf_tail_gate i_ptat buf_switch vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua, two units of the i_ptat diode
XMbuf_sink1 buf_tail_gate i_ptat buf_switch vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbuf_switch buf_switch wake vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbuf_diode buf_tail_gate buf_tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard vt with the tail, since an lvt tail leaked into vgp at 125 c and moved the range
XMbuf_off buf_tail_gate wake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbuf_tail0 buf_source buf_tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ six diode fingers, 60 ua, so vgp slews near 1.5 v/us and does not dive with the replica's first dip
XMbuf_tail1 buf_source buf_tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbuf_tail2 buf_source buf_tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbuf_tail3 buf_source buf_tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbuf_tail4 buf_source buf_tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbuf_tail5 buf_source buf_tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbuf_in_target0 buf_mirror vgp_target buf_source vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pmos pair, since vgp runs from 0.6 to 1.35 v
XMbuf_in_target1 buf_mirror vgp_target buf_source vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMbuf_in_target2 buf_mirror vgp_target buf_source vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMbuf_in_target3 buf_mirror vgp_target buf_source vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMbuf_in_vgp0 vgp_drive vgp_drive buf_source vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMbuf_in_vgp1 vgp_drive vgp_drive buf_source vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMbuf_in_vgp2 vgp_drive vgp_drive buf_source vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMbuf_in_vgp3 vgp_drive vgp_drive buf_source vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMbuf_mirror_diode buf_mirror buf_mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbuf_mirror vgp_drive buf_mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pd clamp
XMclamp vgp pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vgp to vdd in power-down

.ends ptat_source
