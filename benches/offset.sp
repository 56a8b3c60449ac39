scalvo output offset, gain range, range drift and cancel pair margin, for the rows with samples
.include $ROOT/spice/scalvo.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
Vdd vdd 0 {vdd}

* one deck for the four rows with samples, named after the offset row's figure: each run reads and
* expands the netlist once (about 1.2 s) and solves only the operating points that its figures need

* 1 v differential emf for the ac analyses, with 10 mv dc for the offset, 500 ohm per side at 0.9 v
Vcm cm 0 0.9
Vsrc_p src_p cm dc 5m ac 0.5
Vsrc_n src_n cm dc -5m ac 0.5 180
Rsrc_p src_p inp 500
Rsrc_n src_n inn 500

* the deck's own temperature, from which it takes the range drift's cold or hot pair
Bdeck_temp deck_temp 0 v=temper

* differential test currents into the core outputs and the cancel pair's gate taps, silent until altered
* ngspice joins them to the inner nets by their flattened names, and a name that is not there becomes a new floating node without a warning
Iout_probe xdut.core_outn xdut.core_outp dc 0 ac 0
Itap_probe xdut.xcore.cancel_tap_n xdut.xcore.cancel_tap_p dc 0 ac 0

.control
set num_threads=1

* offset and the ptat start-up kick: code 63 with 10 mv dc at the input
op
let offset = 1000*(v(outp) - v(outn))
let core_dc = v(xdut.core_outp) - v(xdut.core_outn)
let core_cm = (v(xdut.core_outp) + v(xdut.core_outn))/2
let output_cm = (v(outp) + v(outn))/2
let temp_here = v(deck_temp)
set temp_here = "$&temp_here"
let supply_here = v(vdd)
set supply_here = "$&supply_here"
echo "offset_mv = $&offset"
echo "core_dc_v = $&core_dc"
echo "core_output_cm_v = $&core_cm"
echo "output_cm_v = $&output_cm"
let kick = v(xdut.xptat.kick)
echo "kick_v = $&kick"

* range: codes 63 and 0 at 10 mhz, with no dc at the input
alter vsrc_p dc=0
alter vsrc_n dc=0
ac lin 1 10e6 10e6
let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))
set gain63 = "$&gain"
alter vcode dc=0
ac lin 1 10e6 10e6
let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))
set gain0 = "$&gain"
let range = $gain63 - $gain0
echo "gain_max_db = $gain63"
echo "gain_min_db = $gain0"
echo "range_db = $&range"

* range drift: codes 63 and 0 at -40 and 125 c; at -40 c the range pair is the cold pair, and at
* 125 c the drift is that of the cold corner with the same process, supply and seed, which the
* row reads, so the deck stops at the range there
* option temp changes the temperature for the next analysis without a reset
if abs($temp_here - 125) < 0.01
  echo "range drift: at 125 c the row reads the cold corner"
else
  if abs($temp_here + 40) < 0.01
    set cold63 = $gain63
    set cold0 = $gain0
  else
    option temp=-40
    ac lin 1 10e6 10e6
    let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))
    set cold0 = "$&gain"
    alter vcode dc=63
    ac lin 1 10e6 10e6
    let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))
    set cold63 = "$&gain"
  end
  option temp=125
  alter vcode dc=0
  ac lin 1 10e6 10e6
  let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))
  set hot0 = "$&gain"
  alter vcode dc=63
  ac lin 1 10e6 10e6
  let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))
  set hot63 = "$&gain"
  let range_cold = $cold63 - $cold0
  let range_hot = $hot63 - $hot0
  let range_change = range_hot - range_cold
  let range_drift = abs(range_change)
  echo "range_cold_db = $&range_cold"
  echo "range_hot_db = $&range_hot"
  echo "range_change_db = $&range_change"
  echo "range_drift_db = $&range_drift"
end

* cancel pair margin at code 63, where its row reads it: ff_cold, -40 c and 1.98 v, the corner of
* the highest loop gain
* a current into the outputs, then one into the taps, gives the load halves, the output conductance of
* pair and bleeds and the cancel pair's transconductance, each per half circuit
if abs($temp_here + 40) < 0.01 & $supply_here > 1.9
  option temp=-40
  alter vcode dc=63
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
end
.endc
.end
