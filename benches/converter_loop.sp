scalvo exponential converter loop gain at codes 0 and 63
.include $ROOT/benches/scalvo_probed.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
.include $ROOT/benches/source_ac.spice
Vdd vdd 0 {vdd}

.control
set num_threads=1
* tian's two runs: 1 v in the series probe, then 1 a in the shunt probe
foreach code 0 63
  alter vcode dc=$code
  alter @v.xdut.vconverter_loop[acmag]=1
  alter @i.xdut.iconverter_loop[acmag]=0
  alter @vsrc_p[acmag]=0
  alter @vsrc_n[acmag]=0
  ac dec 20 1 1e10
  wrdata loop_voltage_$code v(xdut.vgc_drive) i(v.xdut.vconverter_loop)
  alter @v.xdut.vconverter_loop[acmag]=0
  alter @i.xdut.iconverter_loop[acmag]=1
  ac dec 20 1 1e10
  wrdata loop_current_$code v(xdut.vgc_drive) i(v.xdut.vconverter_loop)
end
.endc
.end
