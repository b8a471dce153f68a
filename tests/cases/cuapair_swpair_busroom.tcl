kind     swpair
name     cuapair_swpair_busroom
w        0.795
fingers  4
pattern  ABBA/BAAB
