scalvo whole chain woken from pd at codes 0, 32 and 63 and powered up with pd low, with a 10 mhz tone
.include $ROOT/spice/scalvo.spice
.include $ROOT/benches/fixture.spice

* vdd ramps over 1 us with pd high, and pd is released at 1.2 us
.param t_ramp=1u t_release=1.2u
Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Vpd pd_drive 0 pwl(0 0 {t_ramp} {vdd} {t_release} {vdd} {t_release+1n} 0)

* gain word from vcode as in code.spice, every bit forced high by step_drive for the step to 63
Vcode code_word 0 0
Vstep step_drive 0 0
Bg5 g5_drive 0 v={vdd}*max(floor((v(code_word)+0.5)/32)-2*floor((v(code_word)+0.5)/64), v(step_drive))
Bg4 g4_drive 0 v={vdd}*max(floor((v(code_word)+0.5)/16)-2*floor((v(code_word)+0.5)/32), v(step_drive))
Bg3 g3_drive 0 v={vdd}*max(floor((v(code_word)+0.5)/8)-2*floor((v(code_word)+0.5)/16), v(step_drive))
Bg2 g2_drive 0 v={vdd}*max(floor((v(code_word)+0.5)/4)-2*floor((v(code_word)+0.5)/8), v(step_drive))
Bg1 g1_drive 0 v={vdd}*max(floor((v(code_word)+0.5)/2)-2*floor((v(code_word)+0.5)/4), v(step_drive))
Bg0 g0_drive 0 v={vdd}*max(floor(v(code_word)+0.5)-2*floor((v(code_word)+0.5)/2), v(step_drive))

* 10 mhz tone of 10 mv peak differential emf on 10 mv dc, 500 ohm per side at 0.9 v
* the dc goes in the sine's first field, because a transient ignores a dc value
Vcm cm 0 0.9
Vsrc_p src_p cm sin(5m 5m 10e6)
Vsrc_n src_n cm sin(-5m -5m 10e6)
Rsrc_p src_p inp 500
Rsrc_n src_n inn 500

.control
set num_threads=1
save outp outn g5_drive pd_drive vdd code_word

* run lengths
set step_time = 5.2u
set wake_stop = 5.2u
set powerup_stop = 5.2u

* wake at code 0, then the step to 63
let step_edge = $step_time + 1n
let chain_stop = $step_time + 2u
alter @vstep[pwl] = [ 0 0 $step_time 0 $&step_edge 1 ]
* a 4 ns step gives 25 points a period of the tone for the one-period envelope at about two thirds
* of the cost of a 2 ns step
tran 4n $&chain_stop 0 4n uic
linearize outp outn g5_drive pd_drive
let out = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2
let msb = v(g5_drive)
let power_down = v(pd_drive)
wrdata chain.dat out cm msb power_down

* wake at codes 32 and 63
alter @vstep[pwl] = [ 0 0 1 0 ]
foreach code 32 63
  alter vcode dc=$code
  tran 4n $wake_stop 0 4n uic
  linearize outp outn pd_drive code_word
  let out = v(outp) - v(outn)
  let cm = (v(outp) + v(outn))/2
  let power_down = v(pd_drive)
  let word = v(code_word)
  wrdata wake_{$code}.dat out cm power_down word
end

* power-up with pd low, at code 0
alter vcode dc=0
alter @vpd[pwl] = [ 0 0 1 0 ]
tran 4n $powerup_stop 0 4n uic
linearize outp outn vdd pd_drive
let out = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2
let supply = v(vdd)
let power_down = v(pd_drive)
wrdata powerup.dat out cm supply power_down
.endc
.end
