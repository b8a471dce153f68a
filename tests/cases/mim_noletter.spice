* a stand-in MIM array with no cap port
.subckt cuapair_mim_bare VSS
R1 VSS 0 1k
.ends
