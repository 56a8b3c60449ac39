scalvo whole chain from power-up, code 0 then code 63 with a 10 mhz tone
.include $ROOT/spice/scalvo.spice
.include $ROOT/benches/fixture.spice

* vdd ramps over 1 us with pd high, pd is released at 1.5 us and the code steps 0 to 63 at 7 us
.param t_ramp=1u t_release=1.5u t_step=7u
Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Vpd pd_drive 0 pwl(0 0 {t_ramp} {vdd} {t_release} {vdd} {t_release+1n} 0)
Vg5 g5_drive 0 pwl(0 0 {t_step} 0 {t_step+1n} {vdd})
Vg4 g4_drive 0 pwl(0 0 {t_step} 0 {t_step+1n} {vdd})
Vg3 g3_drive 0 pwl(0 0 {t_step} 0 {t_step+1n} {vdd})
Vg2 g2_drive 0 pwl(0 0 {t_step} 0 {t_step+1n} {vdd})
Vg1 g1_drive 0 pwl(0 0 {t_step} 0 {t_step+1n} {vdd})
Vg0 g0_drive 0 pwl(0 0 {t_step} 0 {t_step+1n} {vdd})

* 10 mhz tone of 10 mv peak differential emf, 500 ohm per side at 0.9 v
Vcm cm 0 0.9
Vsrc_p src_p cm dc 0 sin(0 5m 10e6)
Vsrc_n src_n cm dc 0 sin(0 -5m 10e6)
Rsrc_p src_p inp 500
Rsrc_n src_n inn 500

.control
set num_threads=1
save outp outn g5_drive pd_drive vdd
* a 2 ns step gives 50 points a period of the tone for the one-period envelope, and moves range and
* wake-up by under 0.01 db and 0.003 us from a 0.5 ns step at tt and ss_cold
tran 2n 9u 0 2n uic
linearize outp outn g5_drive pd_drive
let out = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2
let msb = v(g5_drive)
let power_down = v(pd_drive)
wrdata chain.dat out cm msb power_down
.endc
.end
