scalvo gain at 10 mhz over 16 codes
.include $ROOT/spice/scalvo.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
.include $ROOT/benches/source_ac.spice
Vdd vdd 0 {vdd}

.control
set num_threads=1
* codes that set each bit alone and in adjacent pairs, so a swap of two bits shows as a negative step
foreach code 0 1 2 4 8 15 16 23 24 31 32 40 47 48 56 63
  alter vcode dc=$code
  ac lin 1 10e6 10e6
  let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))
  echo "gain_db_code$code = $&gain"
  wrdata linearity_$code gain
end
.endc
.end
