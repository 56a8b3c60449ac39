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
set reference_db = 0
* the amplitude is altered in place, so the netlist is read once
* a 2 ns step gives 50 points a period of the tone, and moves the 1 db point by 1 mvpp or less from
* a 0.25 ns step at tt and ss_cold
* the 1 db point reads only the amplitudes up to the first that compresses by 1 db, so the deck
* stops once its own estimate of the drop, over the three periods that measure.py reads, passes
* 1.1 db; that estimate differs from measure.py's by far less than the 0.1 db margin
* between the 4 mv reference and 24 mv the drop stays under 0.9 db at every corner, and the figure
* reads only the reference and the two amplitudes around 1 db, which measure.py holds within a
* factor of 1.6 of each other, so 8 and 16 mv are not run
foreach amplitude 0.004 0.024 0.032 0.04 0.048 0.064 0.096 0.128 0.2
  let half = $amplitude/2
  let minus = -$amplitude/2
  alter @vsrc_p[sin] = [ 0 $&half 10e6 ]
  alter @vsrc_n[sin] = [ 0 $&minus 10e6 ]
  tran 2n 500n 0 2n
  linearize src_p src_n outp outn
  let emf = v(src_p) - v(src_n)
  let out = v(outp) - v(outn)
  wrdata compression_$step emf out
  let window = time ge (time[length(time) - 1] - 3e-7)
  let phase = 2*pi*10e6*time
  let emf_tone = sqrt(mean(emf*window*cos(phase))^2 + mean(emf*window*sin(phase))^2)
  let out_tone = sqrt(mean(out*window*cos(phase))^2 + mean(out*window*sin(phase))^2)
  let ratio_db = db(out_tone/emf_tone)
  if $step = 0
    set reference_db = "$&ratio_db"
  end
  let drop_db = $reference_db - ratio_db
  echo "compression step $step: estimated drop $&drop_db db"
  let next = $step + 1
  set step = "$&next"
  if drop_db > 1.1
    break
  end
end
.endc
.end
