kind     swpair
name     cuapair_swpair_letters
w        2.0
fingers  2
pattern  ACCA
