kind     swpair
name     cuapair_swpair_unknown_key
w        2.0
fingers  4
pattern  ABBA/BAAB
colour   red
