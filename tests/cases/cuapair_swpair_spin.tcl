# the example dict with a move that is not one
kind     swpair
device   nfet_01v8_lvt
w        7.5
l        0.15
fingers  8
pattern  ABBAABBA/BAABBAAB
dummies  1
ring     p
name     cuapair_swpair_spin
exchange spin
partners {GA GB}
