* excerpts of the kit's global parameters and its W3p40L3p40 cell, in the kit's form
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT
+ sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is = 1.662e-02 ;  PNP IS

.subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
.param  dkispp5x = 1.0046e+00
+ mm_bf = {0.45*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_is = {0.13*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
Qsky130_fd_pr__pnp_05v5_W3p40L3p40 c b e c sky130_fd_pr__pnp_05v5_W0p68L0p68par5x_model
.model sky130_fd_pr__pnp_05v5_W0p68L0p68par5x_model pnp level = 1
+ is = '7.1190e-018*dkispp5x / sw_func_rdp*(1+mm_is)'
+ xti = '5.0*( 1+mm_is)'
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40
