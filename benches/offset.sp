scalvo output offset at code 63 with 10 mv dc at the input
.include $ROOT/spice/scalvo.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
Vdd vdd 0 {vdd}

* 10 mv differential dc through 500 ohm per side
Vcm cm 0 0.9
Vsrc_p src_p cm 5m
Vsrc_n src_n cm -5m
Rsrc_p src_p inp 500
Rsrc_n src_n inn 500

.control
set num_threads=1
op
let offset = 1000*(v(outp) - v(outn))
let core_dc = v(xdut.core_outp) - v(xdut.core_outn)
let core_cm = (v(xdut.core_outp) + v(xdut.core_outn))/2
let output_cm = (v(outp) + v(outn))/2
echo "offset_mv = $&offset"
echo "core_dc_v = $&core_dc"
echo "core_output_cm_v = $&core_cm"
echo "output_cm_v = $&output_cm"
.endc
.end
