scalvo cancel pair margin at code 63
.include $ROOT/spice/scalvo.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
.include $ROOT/benches/source_ac.spice
Vdd vdd 0 {vdd}

* differential test currents into the core outputs and the cancel pair's gate taps, silent until altered
* ngspice joins them to the inner nets by their flattened names, and a name that is not there becomes a new floating node without a warning
Iout_probe xdut.core_outn xdut.core_outp dc 0 ac 0
Itap_probe xdut.xcore.cancel_tap_n xdut.xcore.cancel_tap_p dc 0 ac 0

* the two operating points that the figures need, in a deck of their own for the row with samples
.control
set num_threads=1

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
.endc
.end
