kind     swpair
name     cuapair_swpair_pfet
device   pfet_01v8_lvt
w        2.0
l        0.35
fingers  4
pattern  ABBA/BAAB
