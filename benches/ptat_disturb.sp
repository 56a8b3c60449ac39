scalvo settled ptat loop struck by a 100 ns charge on vgp
.include $ROOT/spice/scalvo.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
Vdd vdd 0 {vdd}

* 10 mv dc differential emf, 500 ohm per side at 0.9 v
Vcm cm 0 0.9
Vsrc_p src_p cm dc 5m
Vsrc_n src_n cm dc -5m
Rsrc_p src_p inp 500
Rsrc_n src_n inn 500

* 100 ns strike into vgp at 1 us, 2 ua then 20 ua
Istrike 0 xdut.vgp pulse(0 2u 1u 5n 5n 90n 1)

.control
set num_threads=1
save xdut.vgp xdut.vgc xdut.xptat.kick outp outn

* spans over the last 10 us of each strike, the worst of the two, and the kick gate at the operating point
* a 50 ns step still gives the 1.26 us relaxation cycle 25 points a period, and reads it as 10 ns does
set vgp_spans = ( )
set vgc_spans = ( )
foreach strike 2 20
  alter @istrike[pulse] = [ 0 {$strike}u 1u 5n 5n 90n 1 ]
  tran 10n 25u 0 50n
  meas tran vgp_span pp v(xdut.vgp) from=15u to=25u
  meas tran vgc_span pp v(xdut.vgc) from=15u to=25u
  let out = v(outp) - v(outn)
  let cm = (v(outp) + v(outn))/2
  meas tran out_span pp out from=15u to=25u
  meas tran cm_span pp cm from=15u to=25u
  let vgp_mv = 1000*vgp_span
  let vgc_mv = 1000*vgc_span
  let out_mv = 1000*out_span
  let cm_mv = 1000*cm_span
  echo "vgp_pp_mv_$strike = $&vgp_mv"
  echo "vgc_pp_mv_$strike = $&vgc_mv"
  echo "out_pp_mv_$strike = $&out_mv"
  echo "out_cm_pp_mv_$strike = $&cm_mv"
  set vgp_spans = ( $vgp_spans "$&vgp_mv" )
  set vgc_spans = ( $vgc_spans "$&vgc_mv" )
end
compose vgp_all values $vgp_spans
compose vgc_all values $vgc_spans
let vgp_worst = vecmax(vgp_all)
let vgc_worst = vecmax(vgc_all)
echo "vgp_pp_mv = $&vgp_worst"
echo "vgc_pp_mv = $&vgc_worst"

* both strikes start from one operating point
meas tran kick_op find v(xdut.xptat.kick) at=0
echo "kick_op_v = $&kick_op"
.endc
.end
