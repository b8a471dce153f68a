* a stand-in pair with one gate port
.model on100 sw vt=0.6 vh=0 ron=100 roff=1e12
.subckt cuapair_swpair_onegate D S G VSS
SA D S G VSS on100
.ends
