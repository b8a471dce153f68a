kind     swpair
name     cuapair_swpair_w1p12
w        1.12
fingers  4
pattern  ABBA/BAAB
exchange rotation
partners {GA GB}
