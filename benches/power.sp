scalvo supply power at code 63
.include $ROOT/spice/scalvo.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
.include $ROOT/benches/source_ac.spice
Vdd vdd 0 {vdd}

.control
set num_threads=1
save vdd vdd#branch
* a transient, because a failed operating point would fall back to one without saying so
tran 10n 4u
let supply_power = -v(vdd)*vdd#branch
meas tran power_w avg supply_power from=2u to=4u
meas tran idd avg vdd#branch from=2u to=4u
let power = power_w*1000
let supply_current = -idd*1e6
echo "power_mw = $&power"
echo "supply_current_ua = $&supply_current"
.endc
.end
