kind     swpair
name     cuapair_swpair_plus
w        +2
fingers  4
pattern  ABBA/BAAB
