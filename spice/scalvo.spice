.subckt scalvo vdd vss inp inn outp outn ibias pd g5 g4 g3 g2 g1 g0

xbias vdd vss ibias pd pd_b i_ptat i_converter i_core i_buffer ip_core vgp dac_out dac_dump vgc wake wake_b bias
xptat vdd vss pd pd_b i_ptat vgp vgp ip_input ip_core wake wake_b ptat_source
xdac vdd vss vgp g5 g4 g3 g2 g1 g0 dac_out dac_dump gain_dac
xconv vdd vss pd_b vgp i_converter dac_out dac_dump itail vgc vgc wake wake_b exponential_converter
xin vdd vss ip_input inp inn in_outp in_outn input_stage
xcore vdd vss pd_b i_core ip_core itail vgc trim_gate trim_gate in_outp in_outn core_outp core_outn gain_core
xbuf vdd vss i_buffer core_outp core_outn outp outn pd wake wake_b output_buffer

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
