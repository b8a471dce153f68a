* switch pair with balanced gate wiring, written by hand
.subckt pair D S GA GB VSS
X0 D GA S VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15
X1 S GB D VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15
Rw0 GA GA__n1 12.5
Rw1 GB GB__n1 12.5
Cw0 D GA 0.6f
Cw1 D GA__n1 0.61e-15
Cw2 D GB 1.21f
Cw3 GA S 2fF
Cw4 GB__n1 S 0.0005p
Cw5 GB S 1.5e-15
Cw6 GA VSS 1.5f
Cw7 GB 0 1.5f
Cw8 GA GB 0.7f
Cw9 D S 14f
.ends pair
