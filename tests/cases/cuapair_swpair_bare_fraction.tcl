kind     swpair
name     cuapair_swpair_bare_fraction
w        2
l        .15
fingers  4
pattern  ABBA/BAAB
