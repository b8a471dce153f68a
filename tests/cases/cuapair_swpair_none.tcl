# the example dict with no exchange, for a reason
kind     swpair
device   nfet_01v8_lvt
w        7.5
l        0.15
fingers  8
pattern  ABBAABBA/BAABBAAB
dummies  1
ring     p
name     cuapair_swpair_none
exchange {none the pair is drawn for a study of its asymmetry}
