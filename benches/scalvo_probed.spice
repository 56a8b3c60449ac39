* scalvo with each loop broken at its block's ports and joined through a probe
.subckt scalvo vdd vss inp inn outp outn ibias pd g5 g4 g3 g2 g1 g0

xbias vdd vss ibias pd pd_b i_ptat i_converter i_core i_buffer ip_core vgp dac_out dac_dump vgc wake wake_b bias
xptat vdd vss pd pd_b i_ptat vgp_drive vgp ip_input ip_core wake wake_b ptat_source
xdac vdd vss vgp g5 g4 g3 g2 g1 g0 dac_out dac_dump gain_dac
xconv vdd vss pd_b vgp i_converter dac_out dac_dump itail vgc_drive vgc wake wake_b exponential_converter
xin vdd vss ip_input inp inn in_outp in_outn input_stage
xcore vdd vss pd_b i_core ip_core itail vgc trim_drive trim_gate in_outp in_outn core_outp core_outn gain_core
xbuf vdd vss i_buffer core_outp core_outn outp outn pd wake wake_b output_buffer

* tian probes, one per loop, each a 0 v source in series and a 0 a source in shunt
Vptat_loop vgp vgp_drive 0
Iptat_loop vgp_drive vss 0
Vconverter_loop vgc vgc_drive 0
Iconverter_loop vgc_drive vss 0
Vcmfb_loop trim_gate trim_drive 0
Icmfb_loop trim_drive vss 0

* estimated wire load
* signal nets are short hops between neighbours, bias lines cross the floorplan
* the core outputs keep only the hop to the buffer and its side, since the drawn core's own wiring is extracted
Cw_in_outp in_outp vss 20f
Cw_in_outn in_outn vss 20f
Cw_core_outp core_outp vss 10f
Cw_core_outn core_outn vss 10f
Cw_vgp vgp vss 50f
Cw_vgc vgc vss 50f
Cw_itail itail vss 30f
Cw_dac_out dac_out vss 30f
Cw_dac_dump dac_dump vss 30f
Cw_ip_input ip_input vss 30f
Cw_ip_core ip_core vss 30f
Cw_i_ptat i_ptat vss 30f
Cw_i_converter i_converter vss 30f
Cw_i_core i_core vss 30f
Cw_i_buffer i_buffer vss 30f
Cw_wake wake vss 30f
Cw_wake_b wake_b vss 30f

.ends scalvo
