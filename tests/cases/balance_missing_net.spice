* switch pair whose GB net is missing, written by hand
.subckt pair D S GA VSS
X0 D GA S VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15
Cw0 D GA 1.21f
Cw1 GA S 2f
Cw2 GA VSS 1.5f
Cw3 D S 14f
.ends pair
