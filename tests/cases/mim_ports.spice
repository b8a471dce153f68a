* a stand-in MIM array whose bottom plates come before its top plates
.subckt cuapair_mim_swapped BA TA VSS
CA TA BA 2p
.ends
