.subckt exponential_converter vdd vss pd_b vgp i_converter dac_out dac_dump itail vgc_drive vgc wake wake_b

* reference and output pnp
XQref0 vss dac_out ref_emitter sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 0.25 ua a unit at every code
XQref1 vss dac_out ref_emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQref2 vss dac_out ref_emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQref3 vss dac_out ref_emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQout0 vss dac_dump out_emitter sky130_fd_pr__pnp_05v5_W3p40L3p40 $ up to 10 ua a unit, under 3 % of ikf
XQout1 vss dac_dump out_emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQout2 vss dac_dump out_emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQout3 vss dac_dump out_emitter sky130_fd_pr__pnp_05v5_W3p40L3p40

* r_dac and base lift
* r_dac is 3 r_ptat units in series, so the span moves only with the unit count and the ratio has no tc
XRdac0 dac_out dac_tap1 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRdac1 dac_tap1 dac_tap2 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRdac2 dac_tap2 dac_dump vss sky130_fd_pr__res_high_po w=2 l=3.16
* the lift carries the whole dac current, so its drop is ptat and free of the resistor corner
XRlift0 dac_dump lift1 vss sky130_fd_pr__res_high_po w=2 l=3.16 $ 6 units lift both bases for ota input room at 125 c
XRlift1 lift1 lift2 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRlift2 lift2 lift3 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRlift3 lift3 lift4 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRlift4 lift4 lift5 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRlift5 lift5 vss vss sky130_fd_pr__res_high_po w=2 l=3.16

* reference current
XMref0 ref_emitter vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two ptat units, 1 ua at 27 c
XMref1 ref_emitter vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second unit

* ota tail from i_converter
XMdiode_a i_converter i_converter vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units take 10 ua
XMdiode_b i_converter i_converter vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit
XMtail ota_tail i_converter vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 5 ua

* ota
* vgc reaches vdd - 0.17 v at ff_hot and code 0, so the load runs in weak inversion to stay saturated there
* out_emitter drives the diode side, so a rising vgc lowers the forced current
XMin_out0 ota_mirror out_emitter ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight fingers, weak inversion, l=4 for gain
XMin_out1 ota_mirror out_emitter ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMin_out2 ota_mirror out_emitter ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMin_out3 ota_mirror out_emitter ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMin_out4 ota_mirror out_emitter ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMin_out5 ota_mirror out_emitter ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMin_out6 ota_mirror out_emitter ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMin_out7 ota_mirror out_emitter ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMin_ref0 vgc_drive ref_emitter ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches in_out
XMin_ref1 vgc_drive ref_emitter ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMin_ref2 vgc_drive ref_emitter ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMin_ref3 vgc_drive ref_emitter ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMin_ref4 vgc_drive ref_emitter ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMin_ref5 vgc_drive ref_emitter ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMin_ref6 vgc_drive ref_emitter ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMin_ref7 vgc_drive ref_emitter ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMload_diode0 ota_mirror ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight fingers, weak inversion
XMload_diode1 ota_mirror ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMload_diode2 ota_mirror ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMload_diode3 ota_mirror ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMload_diode4 ota_mirror ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMload_diode5 ota_mirror ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMload_diode6 ota_mirror ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMload_diode7 ota_mirror ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMload0 vgc_drive ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the diode
XMload1 vgc_drive ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMload2 vgc_drive ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMload3 vgc_drive ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMload4 vgc_drive ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMload5 vgc_drive ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMload6 vgc_drive ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMload7 vgc_drive ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* compensation
XCcomp vdd vgc sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.4 pf, dominant pole on vgc for code 0

* forcing pmos
* the gain core copies this unit for its bleeds, so keep w=4 l=1
XMforce0 out_emitter vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.25 to 7 ua a unit
XMforce1 out_emitter vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMforce2 out_emitter vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMforce3 out_emitter vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail copies, 1:3
XMitail0 itail vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ forcing unit, three per forcing device
XMitail1 itail vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMitail2 itail vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMitail3 itail vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMitail4 itail vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMitail5 itail vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMitail6 itail vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMitail7 itail vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMitail8 itail vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMitail9 itail vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMitail10 itail vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMitail11 itail vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* emitter tie
* both emitters charge as one node in the wake window, so the ota sees no error to wind up on
XMtie ref_emitter wake out_emitter vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtie_mirror ota_mirror wake_b vgc_drive vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the pair turns on with its mirror at vgc, so it cannot drag vgc

* pd clamp
XMclamp vgc pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vgc to vdd in power-down

.ends exponential_converter
