* top cell, bias pin, adc load and 1 kohm control drive
xdut vdd 0 inp inn outp outn ibias pd g5 g4 g3 g2 g1 g0 scalvo
Ibias 0 ibias 20u
Cload_p outp 0 0.5p
Cload_n outn 0 0.5p
Rload outp outn 10k
Rg5 g5_drive g5 1k
Rg4 g4_drive g4 1k
Rg3 g3_drive g3 1k
Rg2 g2_drive g2 1k
Rg1 g1_drive g1 1k
Rg0 g0_drive g0 1k
Rpd pd_drive pd 1k
