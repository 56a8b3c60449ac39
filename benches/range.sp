scalvo gain range at 10 mhz, codes 63 and 0
.include $ROOT/spice/scalvo.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
.include $ROOT/benches/source_ac.spice
Vdd vdd 0 {vdd}

* the two operating points that the range needs, for the row with samples
.control
set num_threads=1
ac lin 1 10e6 10e6
let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))
set gain63 = "$&gain"
alter vcode dc=0
ac lin 1 10e6 10e6
let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))
let range = $gain63 - gain
echo "gain_max_db = $gain63"
echo "gain_min_db = $&gain"
echo "range_db = $&range"
.endc
.end
