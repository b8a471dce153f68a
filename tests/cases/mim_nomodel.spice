* a stand-in MIM array whose unit names a subcircuit that exists nowhere
.subckt cuapair_mim_nomodel TA BA VSS
XA TA BA nokit w=10 l=10
.ends
