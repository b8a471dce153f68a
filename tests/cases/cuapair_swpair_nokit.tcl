kind     swpair
name     cuapair_swpair_nokit
device   nokit
w        2.0
fingers  4
pattern  ABBA/BAAB
