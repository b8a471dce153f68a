kind     swpair
name     cuapair_swpair_nodummy
w        2.0
fingers  4
pattern  ABBA/BAAB
dummies  0
