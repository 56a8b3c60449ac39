scalvo ptat start-up from a 0 v supply ramp
.include $ROOT/spice/scalvo.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
.include $ROOT/benches/source_ac.spice

* 1 us ramp from 0 v, every node starts at 0 v
Vdd vdd 0 pwl(0 0 1u {vdd})

.control
set num_threads=1
save vdd xdut.xptat.ptat_r xdut.xptat.ptat_e2
* the final value is the mean of the last fifth, 16 to 20 us, which starts after twice the slowest
* settling (6.8 us at ss_hot); 30 us gave the same settling time at tt, ss_cold, ss_hot and ff_hot
tran 10n 20u 0 10n uic
linearize vdd xdut.xptat.ptat_r xdut.xptat.ptat_e2
let ptat_drop = v(xdut.xptat.ptat_r) - v(xdut.xptat.ptat_e2)
let supply = v(vdd)
wrdata startup.dat ptat_drop supply
.endc
.end
