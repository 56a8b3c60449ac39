* one finger of every gain core branch, as an extraction writes them
.subckt gain_core vdd vss pd_b i_core ip_core itail vgc trim_drive trim_gate inp inn outp outn
X0 tail itail vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X1 vss itail tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X2 tail ip_core vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X3 tail i_core vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X4 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5
X5 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5
X6 outp cancel_tap_n cancel_source vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X7 outn cancel_tap_p cancel_source vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X8 outp vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
X9 outn vgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
X10 outp pedestal_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=4 l=1
X11 outn pedestal_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
X12 outp trim_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X13 outn trim_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X14 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XR0 outp cancel_tap_p vss sky130_fd_pr__res_high_po w=2 l=7.9
.ends
