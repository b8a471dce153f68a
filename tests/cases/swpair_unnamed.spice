* a stand-in pair whose name lacks the cuapair_swpair_ prefix
.model on100 sw vt=0.6 vh=0 ron=100 roff=1e12
.subckt pair_w8 D S GA GB VSS
SA D S GA VSS on100
SB D S GB VSS on100
.ends
