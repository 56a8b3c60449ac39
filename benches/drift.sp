scalvo gain range drift from -40 to 125 c, codes 0 and 63
.include $ROOT/spice/scalvo.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
.include $ROOT/benches/source_ac.spice
Vdd vdd 0 {vdd}

* the four operating points that the range drift needs, for the row with samples
.control
set num_threads=1
option temp=-40
ac lin 1 10e6 10e6
let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))
set cold63 = "$&gain"
alter vcode dc=0
ac lin 1 10e6 10e6
let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))
set cold0 = "$&gain"

option temp=125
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
.endc
.end
