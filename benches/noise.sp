scalvo input-referred noise at code 63 and 10 mhz
.include $ROOT/spice/scalvo.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
Vdd vdd 0 {vdd}

* source resistors are noiseless, so the figure is the amplifier's own
Vcm cm 0 0.9
Vsrc_p src_p cm dc 0 ac 0.5
Vsrc_n src_n cm dc 0 ac 0.5 180
Rsrc_p src_p inp 500 noisy=0
Rsrc_n src_n inn 500 noisy=0

.control
set num_threads=1
ac lin 1 10e6 10e6
let gain = mag(v(outp, outn)/(v(src_p) - v(src_n)))
let gain_db = db(gain)
set differential_gain = "$&gain"
echo "noise_gain_db = $&gain_db"

noise v(outp, outn) Vsrc_p lin 1 10e6 10e6
setplot noise1
let output_density = onoise_spectrum
let input_density = output_density/$differential_gain*1e9
let noise_frequency = frequency
echo "noise_frequency_hz = $&noise_frequency"
echo "output_nv = $&output_density"
echo "input_nv = $&input_density"
.endc
.end
