kind     swpair
name     cuapair_swpair_exponent
w        2e0
fingers  4
pattern  ABBA/BAAB
