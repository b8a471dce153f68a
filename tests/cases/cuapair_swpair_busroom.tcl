kind     swpair
name     cuapair_swpair_busroom
w        1.115
fingers  4
pattern  ABBA/BAAB
