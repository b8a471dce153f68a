* MIM pair with TA 0.05 fF and BB 0.2 fF heavier to ground, written by hand
.subckt pair TA TB BA BB VSS
X0 TA BA sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
X1 TB BB sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
Cw0 BA BB 19.3f
Cw1 BA TA 88.0f
Cw2 BA TB 5.5f
Cw3 BA VSS 30.5f
Cw4 BB TA 5.5f
Cw5 BB TB 88.0f
Cw6 BB VSS 30.7f
Cw7 TA TB 15.6f
Cw8 TA VSS 11.85f
Cw9 TB VSS 11.80f
.ends pair
