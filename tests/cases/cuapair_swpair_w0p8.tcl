kind     swpair
name     cuapair_swpair_w0p8
w        0.8
fingers  4
pattern  ABBA/BAAB
