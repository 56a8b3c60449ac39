scalvo output 1 db compression at code 63 and 10 mhz
.include $ROOT/spice/scalvo.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
Vdd vdd 0 {vdd}

* differential emf of peak amplitude amp, 500 ohm per side at 0.9 v
.param amp=0.004
Vcm cm 0 0.9
Vsrc_p src_p cm dc 0 sin(0 {amp/2} 10e6)
Vsrc_n src_n cm dc 0 sin(0 {-amp/2} 10e6)
Rsrc_p src_p inp 500
Rsrc_n src_n inn 500

.control
set num_threads=1
save src_p src_n outp outn
set step = 0
foreach amplitude 0.004 0.008 0.016 0.024 0.032 0.04 0.048 0.064 0.096 0.128 0.2
  alterparam amp=$amplitude
  reset
  tran 0.25n 500n 0 0.25n
  linearize src_p src_n outp outn
  let emf = v(src_p) - v(src_n)
  let out = v(outp) - v(outn)
  wrdata compression_$step emf out
  let next = $step + 1
  set step = "$&next"
end
.endc
.end
