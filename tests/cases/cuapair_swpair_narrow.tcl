kind     swpair
name     cuapair_swpair_narrow
w        0.415
fingers  4
pattern  ABBA/BAAB
