.subckt block vdd vss vgp bias out a b
XMpair out bias vss vss sky130_fd_pr__nfet_01v8_lvt w=320 l=8 nf=16 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ pair
XMsource0 out vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMsource1 out vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsource2 out vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsource_extra out vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin0 out bias vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XQ1 vss vss out sky130_fd_pr__pnp_05v5_W3p40L3p40
XRchain0 a chain1 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRchain1 chain1 chain2 vss sky130_fd_pr__res_high_po w=2 l=3.16
XRchain2 chain2 b vss sky130_fd_pr__res_high_po w=2 l=3.16
.ends block
