kind     opamp
name     cuapair_swpair_opamp
w        2.0
