scalvo ac response at codes 0 and 63
.include $ROOT/spice/scalvo.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
.include $ROOT/benches/source_ac.spice
Vdd vdd 0 {vdd}

* differential test currents into the core outputs and the cancel pair's gate taps, silent until altered
* ngspice joins them to the inner nets by their flattened names, and a name that is not there becomes a new floating node without a warning
Iout_probe xdut.core_outn xdut.core_outp dc 0 ac 0
Itap_probe xdut.xcore.cancel_tap_n xdut.xcore.cancel_tap_p dc 0 ac 0

.control
set num_threads=1

* code 63, the fixture's word: the sweep keeps its operating point, which gives the headroom
option keepopinfo
ac dec 40 1e5 3e9
setplot previous
let tail_node = v(xdut.xcore.tail)
let bleed_vsd = v(vdd) - v(xdut.core_outp)
let bleed_vsg = v(vdd) - v(xdut.vgc)
let cmfb_vds_p = v(xdut.xcore.cmfb_drain_p) - v(xdut.xcore.cmfb_source)
let cmfb_vds_n = v(xdut.xcore.cmfb_drain_n) - v(xdut.xcore.cmfb_source)
let follower_bias_vsd = v(vdd) - v(xdut.xbuf.vb)
let core_cm = (v(xdut.core_outp) + v(xdut.core_outn))/2
let output_cm = (v(outp) + v(outn))/2
echo "tail_node_v = $&tail_node"
echo "bleed_vsd_v = $&bleed_vsd"
echo "bleed_vsg_v = $&bleed_vsg"
echo "cmfb_pair_vds_p_v = $&cmfb_vds_p"
echo "cmfb_pair_vds_n_v = $&cmfb_vds_n"
echo "follower_bias_vsd_v = $&follower_bias_vsd"
echo "core_output_cm_v = $&core_cm"
echo "output_cm_v = $&output_cm"
setplot next
let emf = v(src_p) - v(src_n)
let gain = db((v(outp) - v(outn))/emf)
let stage_in = db(v(xdut.in_outp, xdut.in_outn)/emf)
let stage_core = db(v(xdut.core_outp, xdut.core_outn)/v(xdut.in_outp, xdut.in_outn))
let stage_buf = db(v(outp, outn)/v(xdut.core_outp, xdut.core_outn))
meas ac gain_max_db find gain at=10e6
meas ac input_stage_63_db find stage_in at=10e6
meas ac gain_core_63_db find stage_core at=10e6
meas ac output_buffer_63_db find stage_buf at=10e6
let edge = gain_max_db - 3
meas ac bw_hz when gain=edge fall=1 from=10e6
meas ac highpass_hz when gain=edge rise=1 to=10e6
let bandwidth = bw_hz/1e6
let highpass = highpass_hz/1e3
echo "bandwidth_mhz = $&bandwidth"
echo "highpass_khz = $&highpass"
set gain63 = "$&gain_max_db"

* code 63: cancel pair margin from node voltages
* a current into the outputs, then one into the taps, gives the load halves, the output conductance of
* pair and bleeds and the cancel pair's transconductance, each per half circuit
alter @vsrc_p[acmag]=0
alter @vsrc_n[acmag]=0
alter @iout_probe[acmag]=1u
ac lin 1 1e6 1e6
let out_1 = real(v(xdut.core_outp, xdut.core_outn))/2
let tap_1 = real(v(xdut.xcore.cancel_tap_p, xdut.xcore.cancel_tap_n))/2
set out_1 = "$&out_1"
set tap_1 = "$&tap_1"
alter @iout_probe[acmag]=0
alter @itap_probe[acmag]=1u
ac lin 1 1e6 1e6
let out_2 = real(v(xdut.core_outp, xdut.core_outn))/2
let tap_2 = real(v(xdut.xcore.cancel_tap_p, xdut.xcore.cancel_tap_n))/2
let probe = 1u
let tap_share = $tap_1/$out_1
let r_upper = (tap_2/tap_share - out_2)/probe
let r_load = r_upper/(1 - tap_share)
let a_1 = probe - ($out_1 - $tap_1)/r_upper
let a_2 = -(out_2 - tap_2)/r_upper
let det = $out_1*tap_2 - out_2*$tap_1
let g_out = (a_1*tap_2 - a_2*$tap_1)/det
let g_cancel = (a_1*out_2 - a_2*$out_1)/det
let load_kohm = r_load/1e3
let rout_ratio = $out_1/probe/r_load
let device_ratio = 1/(g_out*r_load)
let loop_gain = g_cancel*tap_share*r_load/(1 + g_out*r_load)
echo "core_load_kohm = $&load_kohm"
echo "core_rout_ratio = $&rout_ratio"
echo "core_device_rout_ratio = $&device_ratio"
echo "cancel_loop_gain = $&loop_gain"

* code 0, with the sources and probes as the fixture has them
alter @iout_probe[acmag]=0
alter @itap_probe[acmag]=0
alter @vsrc_p[acmag]=0.5
alter @vsrc_n[acmag]=0.5
alter vcode dc=0
ac dec 40 1e5 3e9
let emf = v(src_p) - v(src_n)
let gain = db((v(outp) - v(outn))/emf)
let stage_core = db(v(xdut.core_outp, xdut.core_outn)/v(xdut.in_outp, xdut.in_outn))
meas ac gain_min_db find gain at=10e6
meas ac gain_core_0_db find stage_core at=10e6
let range = $gain63 - gain_min_db
echo "range_db = $&range"
.endc
.end
