* switch pair with a garbled capacitor value, written by hand
.subckt pair D S GA GB VSS
X0 D GA S VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15
X1 S GB D VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15
Cw0 D GA 1.21f
Cw1 D GB 1.2.1f
Cw2 GA S 2f
Cw3 GB S 2f
.ends pair
