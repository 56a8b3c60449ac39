scalvo gain step at the major carry, codes 31 and 32
.include $ROOT/spice/scalvo.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
.include $ROOT/benches/source_ac.spice
Vdd vdd 0 {vdd}

* the step where every bit changes at once, two operating points, the short bench that the top-bit
* fault reruns; the linearity bench judges the same step among its sixteen codes
.control
set num_threads=1
alter vcode dc=31
ac lin 1 10e6 10e6
let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))
set gain31 = "$&gain"
alter vcode dc=32
ac lin 1 10e6 10e6
let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))
let step = gain - $gain31
echo "gain_db_code31 = $gain31"
echo "gain_db_code32 = $&gain"
echo "carry_step_db = $&step"
.endc
.end
