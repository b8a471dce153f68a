# the example dict of the library's documentation, 8 fingers a switch
kind     swpair
name     cuapair_swpair_example
device   nfet_01v8_lvt
w        7.5
l        0.15
fingers  8
pattern  ABBAABBA/BAABBAAB
dummies  1
ring     p
exchange rotation
partners {GA GB}
