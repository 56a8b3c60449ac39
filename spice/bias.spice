.subckt bias vdd vss ibias pd pd_b i_ptat i_converter i_core i_buffer ip_core vgc wake wake_b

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
XCtimer timer vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ 0.9 pf, a window near 1.1 us
XMtimer_reset timer pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnor_p1 nor_mid pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnor_p2 wake timer nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnor_n1 wake pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMnor_n2 wake timer vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMwake_p wake_b wake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwake_n wake_b wake vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* vgc preset
* two ptat fingers into twenty forcing units give the code-0 density, so vgc starts at its code-0 level
XMpreset_sink0 vgc_replica ip_core preset_switch vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 ua, a finger of the core's ptat diode
XMpreset_sink1 vgc_replica ip_core preset_switch vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMpreset_switch preset_switch wake vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ no current outside the window
XMreplica0 vgc_replica vgc_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ forcing unit
XMreplica1 vgc_replica vgc_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica2 vgc_replica vgc_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica3 vgc_replica vgc_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica4 vgc_replica vgc_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica5 vgc_replica vgc_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica6 vgc_replica vgc_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica7 vgc_replica vgc_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica8 vgc_replica vgc_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica9 vgc_replica vgc_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica10 vgc_replica vgc_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica11 vgc_replica vgc_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica12 vgc_replica vgc_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica13 vgc_replica vgc_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica14 vgc_replica vgc_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica15 vgc_replica vgc_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica16 vgc_replica vgc_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica17 vgc_replica vgc_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica18 vgc_replica vgc_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreplica19 vgc_replica vgc_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpreset_pass vgc_replica wake_b vgc vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ l=0.5 to leak little into vgc at ff and 125 c

.ends bias
