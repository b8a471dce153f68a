kind     swpair
name     cuapair_swpair_oddrows
w        2.0
fingers  3
pattern  AB/BA/AB
