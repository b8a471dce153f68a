# leading zeros and trailing fraction zeros, read as decimals
kind     swpair
name     cuapair_swpair_leading
w        02.50
l        0.150
fingers  010
pattern  ABBAABBAAB/BAABBAABBA
dummies  01
exchange rotation
partners {GA GB}
