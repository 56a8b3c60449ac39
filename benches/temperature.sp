scalvo gain drift from -40 to 125 c
.include $ROOT/spice/scalvo.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
.include $ROOT/benches/source_ac.spice
Vdd vdd 0 {vdd}

.control
set num_threads=1

* option temp changes the temperature for the next analysis without a reset
option temp=-40
alter vcode dc=0
ac lin 1 10e6 10e6
let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))
set cold0 = "$&gain"
alter vcode dc=32
ac lin 1 10e6 10e6
let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))
set cold32 = "$&gain"
alter vcode dc=63
ac lin 1 10e6 10e6
let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))
set cold63 = "$&gain"

option temp=125
alter vcode dc=0
ac lin 1 10e6 10e6
let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))
set hot0 = "$&gain"
alter vcode dc=32
ac lin 1 10e6 10e6
let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))
set hot32 = "$&gain"
alter vcode dc=63
ac lin 1 10e6 10e6
let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))
set hot63 = "$&gain"

let range_cold = $cold63 - $cold0
let range_hot = $hot63 - $hot0
let range_change = range_hot - range_cold
let gain32_change = $hot32 - $cold32
let range_drift = abs(range_change)
let gain32_drift = abs(gain32_change)
echo "gain0_cold_db = $cold0"
echo "gain32_cold_db = $cold32"
echo "gain63_cold_db = $cold63"
echo "gain0_hot_db = $hot0"
echo "gain32_hot_db = $hot32"
echo "gain63_hot_db = $hot63"
echo "range_cold_db = $&range_cold"
echo "range_hot_db = $&range_hot"
echo "range_change_db = $&range_change"
echo "gain32_change_db = $&gain32_change"
echo "range_drift_db = $&range_drift"
echo "gain32_drift_db = $&gain32_drift"
.endc
.end
