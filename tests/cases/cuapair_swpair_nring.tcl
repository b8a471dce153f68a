kind     swpair
name     cuapair_swpair_nring
w        2.0
fingers  4
pattern  ABBA/BAAB
ring     n
