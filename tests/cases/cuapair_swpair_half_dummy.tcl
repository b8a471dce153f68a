kind     swpair
name     cuapair_swpair_half_dummy
w        2
fingers  4
pattern  ABBA/BAAB
dummies  1.5
