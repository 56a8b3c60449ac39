* static gain word and pd: alter vcode dc=N sets the word without a reset, alterparam code=N with one
* each bit rounds the word first, so a solver residue on code_word cannot flip it
.param code=63 pd_level=0
Vcode code_word 0 {code}
Bg5 g5_drive 0 v={vdd}*(floor((v(code_word)+0.5)/32)-2*floor((v(code_word)+0.5)/64))
Bg4 g4_drive 0 v={vdd}*(floor((v(code_word)+0.5)/16)-2*floor((v(code_word)+0.5)/32))
Bg3 g3_drive 0 v={vdd}*(floor((v(code_word)+0.5)/8)-2*floor((v(code_word)+0.5)/16))
Bg2 g2_drive 0 v={vdd}*(floor((v(code_word)+0.5)/4)-2*floor((v(code_word)+0.5)/8))
Bg1 g1_drive 0 v={vdd}*(floor((v(code_word)+0.5)/2)-2*floor((v(code_word)+0.5)/4))
Bg0 g0_drive 0 v={vdd}*(floor(v(code_word)+0.5)-2*floor((v(code_word)+0.5)/2))
Vpd pd_drive 0 {vdd*pd_level}
