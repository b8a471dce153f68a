* one unit of the kit's MIM cap, 15.65 um square, for the hand calculation
.subckt cuapair_mim_unit TA BA VSS
XA TA BA sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
.ends
