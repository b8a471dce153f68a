# no ring of dummy units
kind     mimarray
name     cuapair_mim_nodummy
w        2.0
l        2.0
pattern  AB/BA
dummies  0
