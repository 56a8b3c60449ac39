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
* the final value is the mean of the last fifth, 11.2 to 14 us, which starts 4.4 us after the slowest
* settling (6.84 us at ss_hot); 20 us gave the same settling time and final ptat drop, to the digits
* printed, at all five corners, and 30 us the same settling time at tt, ss_cold, ss_hot and ff_hot
tran 10n 14u 0 10n uic
linearize vdd xdut.xptat.ptat_r xdut.xptat.ptat_e2
let ptat_drop = v(xdut.xptat.ptat_r) - v(xdut.xptat.ptat_e2)
let supply = v(vdd)
wrdata startup.dat ptat_drop supply
.endc
.end
