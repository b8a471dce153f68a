kind     swpair
name     cuapair_swpair_offgrid
w        2.002
fingers  4
pattern  ABBA/BAAB
