kind     swpair
name     cuapair_swpair_point
w        2.
fingers  4
pattern  ABBA/BAAB
