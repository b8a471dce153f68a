kind     swpair
name     cuapair_swpair_short
w        2.0
l        0.145
fingers  4
pattern  ABBA/BAAB
