kind     swpair
name     cuapair_swpair_comma
w        2,5
fingers  4
pattern  ABBA/BAAB
