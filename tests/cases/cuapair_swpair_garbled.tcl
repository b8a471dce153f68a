kind     swpair
name     {cuapair_swpair_garbled
w        2.0
