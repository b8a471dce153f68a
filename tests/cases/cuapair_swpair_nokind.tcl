name     cuapair_swpair_nokind
w        2.0
fingers  2
pattern  ABBA
