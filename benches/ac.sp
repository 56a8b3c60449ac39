scalvo ac response at codes 0 and 63
.include $ROOT/spice/scalvo.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
.include $ROOT/benches/source_ac.spice
Vdd vdd 0 {vdd}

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

* code 0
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
