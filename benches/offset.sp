scalvo output offset, gain range and range drift, for the rows with samples
.include $ROOT/spice/scalvo.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
Vdd vdd 0 {vdd}

* one deck for the three rows with samples, named after the offset row's figure: each run reads and
* expands the netlist once (about 1.2 s) and solves only the operating points that its figures need

* 1 v differential emf for the ac analyses, with 10 mv dc for the offset, 500 ohm per side at 0.9 v
Vcm cm 0 0.9
Vsrc_p src_p cm dc 5m ac 0.5
Vsrc_n src_n cm dc -5m ac 0.5 180
Rsrc_p src_p inp 500
Rsrc_n src_n inn 500

* the deck's own temperature, from which it takes the range drift's cold or hot pair
Bdeck_temp deck_temp 0 v=temper

.control
set num_threads=1

* offset: code 63 with 10 mv dc at the input
op
let offset = 1000*(v(outp) - v(outn))
let core_dc = v(xdut.core_outp) - v(xdut.core_outn)
let core_cm = (v(xdut.core_outp) + v(xdut.core_outn))/2
let output_cm = (v(outp) + v(outn))/2
let temp_here = v(deck_temp)
set temp_here = "$&temp_here"
echo "offset_mv = $&offset"
echo "core_dc_v = $&core_dc"
echo "core_output_cm_v = $&core_cm"
echo "output_cm_v = $&output_cm"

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
.endc
.end
