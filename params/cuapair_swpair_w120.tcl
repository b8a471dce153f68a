# switch pair for the mixer study, 16 fingers of 7.5/0.15 um a switch
kind     swpair
name     cuapair_swpair_w120
device   nfet_01v8_lvt
w        7.5
l        0.15
fingers  16
pattern  ABBAABBAABBAABBA/BAABBAABBAABBAAB
dummies  1
ring     p
exchange rotation
partners {GA GB}
