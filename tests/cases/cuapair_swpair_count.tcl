kind     swpair
name     cuapair_swpair_count
w        2.0
fingers  3
pattern  ABBA/BAAB
