.subckt output_buffer vdd vss i_buffer inp inn outp outn pd wake wake_b

* i_buffer diode and copies
* mirror fingers are 5 um wide, because 30 fingers of 1.5 um give 9 % more current per finger than one in the lvt model
XMdiode i_buffer i_buffer vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one sink finger at 10 ua
XMcopy bias_gate i_buffer vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:1 with the diode
XMpdiode bias_gate bias_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ vdsat 0.12 v at ss_cold
XMbias0 vb bias_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 with the pmos diode each, saturated at 0.37 v v_sd
XMbias1 vb bias_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMbias2 vb bias_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMbias3 vb bias_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* replica bias
* four follower fingers at 10 ua each keep vb near 14 kohm, so the gates' return currents move it little
XMreplica0 vb vb replica_source vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.25 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ one follower finger, same density at 10 ua
XMreplica1 vb vb replica_source vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.25 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMreplica2 vb vb replica_source vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.25 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMreplica3 vb vb replica_source vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.25 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XRcm0 replica_source vss vss sky130_fd_pr__res_high_po w=1 l=150 $ 49 kohm each, 0.5 v at 40 ua sets the output common mode
XRcm1 replica_source vss vss sky130_fd_pr__res_high_po w=1 l=150
XRcm2 replica_source vss vss sky130_fd_pr__res_high_po w=1 l=150
XRcm3 replica_source vss vss sky130_fd_pr__res_high_po w=1 l=150

* high-pass
XChpp gatep inp sky130_fd_pr__cap_mim_m3_1 w=36.7 l=36.7 $ 2.7 pf, bottom plate on the core side
XChpn gaten inn sky130_fd_pr__cap_mim_m3_1 w=36.7 l=36.7 $ 2.7 pf, bottom plate on the core side
XRhpp gatep vb vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, corner near 300 khz
XRhpn gaten vb vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, corner near 300 khz

* high-pass hold
* in pd and in the wake window each gate returns to vb through about 30 kohm instead of 200 kohm, so
* the core's common-mode swing after the release settles before the window closes. A harder hold
* would take the 10 mhz tone down by several db inside the window.
XRholdp gatep holdp vss sky130_fd_pr__res_high_po w=0.35 l=32 $ 30 kohm, 0.15 db off the tone while held
XRholdn gaten holdn vss sky130_fd_pr__res_high_po w=0.35 l=32 $ 30 kohm
XMholdp_pd holdp pd vb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pd, with vb low
XMholdp_wake holdp wake vb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ while vb rises
XMholdp_wake_b holdp wake_b vb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ an nmos has no overdrive at settled vb at ss
XMholdn_pd holdn pd vb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMholdn_wake holdn wake vb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMholdn_wake_b holdn wake_b vb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* followers and sinks
XMfollowp vdd gatep outp vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.25 nf=30 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ gm 4.7 ms or more at 300 ua, 1.1 mv sigma
XMfollown vdd gaten outn vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.25 nf=30 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ gm 4.7 ms or more at 300 ua, 1.1 mv sigma
XMsinkp outp i_buffer vss vss sky130_fd_pr__nfet_01v8_lvt w=150 l=3 nf=30 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ 30 fingers for 300 ua, vdsat under 0.25 v
XMsinkn outn i_buffer vss vss sky130_fd_pr__nfet_01v8_lvt w=150 l=3 nf=30 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ 30 fingers for 300 ua, vdsat under 0.25 v

.ends output_buffer
