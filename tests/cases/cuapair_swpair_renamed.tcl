kind     swpair
name     cuapair_swpair_other
w        2.0
fingers  4
pattern  ABBA/BAAB
