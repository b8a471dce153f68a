* S to GA 0.101 percent over S to GB, written by hand
.subckt pair D S GA GB VSS
X0 D GA S VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15
X1 S GB D VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15
Cw0 D GA 1.21f
Cw1 D GB 1.21f
Cw2 GA S 100.101f
Cw3 GB S 100f
Cw4 GA VSS 1.5f
Cw5 GB VSS 1.5f
Cw6 GA GB 0.7f
Cw7 D S 14f
.ends pair
