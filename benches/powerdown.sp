scalvo supply current with pd high
.include $ROOT/spice/scalvo.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
.include $ROOT/benches/source_ac.spice
Vdd vdd 0 {vdd}

.control
set num_threads=1
let supply = @vdd[dc]
alter vpd dc=$&supply
save vdd#branch
tran 10n 4u
meas tran idd avg vdd#branch from=2u to=4u
let current = -idd*1e6
echo "idd_ua = $&current"
.endc
.end
