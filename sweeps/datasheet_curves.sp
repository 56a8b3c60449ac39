scalvo gain at 10 mhz over all 64 codes at three temperatures, and against frequency at 27 c
.include $ROOT/spice/scalvo.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
.include $ROOT/benches/source_ac.spice
Vdd vdd 0 {vdd}
.save v(outp) v(outn) v(src_p) v(src_n)

.control
set num_threads=1
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
+ 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
+ 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47
+ 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 )

* -40 c
* reset restores the deck's temperature, so the option follows it
foreach code $codes
  alterparam code=$code
  reset
  option temp=-40
  ac lin 1 10e6 10e6
  let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))
  if $code eq 0
    set cold0 = "$&gain"
  end
  wrdata gain_cold_$code gain
end
set cold63 = "$&gain"

* 27 c
foreach code $codes
  alterparam code=$code
  reset
  option temp=27
  ac lin 1 10e6 10e6
  let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))
  if $code eq 0
    set room0 = "$&gain"
  end
  wrdata gain_room_$code gain
end
set room63 = "$&gain"

* 125 c
foreach code $codes
  alterparam code=$code
  reset
  option temp=125
  ac lin 1 10e6 10e6
  let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))
  if $code eq 0
    set hot0 = "$&gain"
  end
  wrdata gain_hot_$code gain
end
set hot63 = "$&gain"

* frequency sweeps at 27 c
foreach code 0 32 63
  alterparam code=$code
  reset
  option temp=27
  ac dec 40 1e5 3e9
  let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))
  wrdata sweep_$code gain
end

let range_cold = $cold63 - $cold0
let range_room = $room63 - $room0
let range_hot = $hot63 - $hot0
echo "gain0_room_db = $room0"
echo "gain63_room_db = $room63"
echo "range_cold_db = $&range_cold"
echo "range_room_db = $&range_room"
echo "range_hot_db = $&range_hot"
.endc
.end
