* switch pair with a wiring resistor from GA to D, written by hand
.subckt pair D S GA GB VSS
X0 D GA S VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15
X1 S GB D VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15
Rw0 GA D 3.2
Cw0 D GA 1.21f
Cw1 D GB 1.21f
.ends pair
