* a stand-in pair whose switches name a model that exists nowhere
.subckt cuapair_swpair_nomodel D S GA GB VSS
SA D S GA VSS nokit
SB D S GB VSS nokit
.ends
