* a stand-in MIM array named without the library's prefix
.subckt mim_pair2p TA BA VSS
CA TA BA 2p
.ends
