kind     swpair
name     cuapair_swpair_hex
w        7.5
fingers  0x10
pattern  ABBAABBAABBAABBA/BAABBAABBAABBAAB
