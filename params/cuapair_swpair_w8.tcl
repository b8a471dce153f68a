# small switch pair, 4 fingers of 2/0.15 um a switch
kind     swpair
name     cuapair_swpair_w8
device   nfet_01v8_lvt
w        2.0
l        0.15
fingers  4
pattern  ABBA/BAAB
dummies  1
ring     p
exchange rotation
partners {GA GB}
