* two stand-in switch pairs of ideal switches, one with switch A the lower and one with B
.model on100 sw vt=0.6 vh=0 ron=100 roff=1e12
.model on102 sw vt=0.6 vh=0 ron=102 roff=1e12

.subckt cuapair_swpair_lo D S GA GB VSS
SA D S GA VSS on100
SB D S GB VSS on102
.ends

.subckt cuapair_swpair_hi D S GA GB VSS VDD
SA D S GA VSS on102
SB D S GB VSS on100
RW VDD VSS 1k
.ends
