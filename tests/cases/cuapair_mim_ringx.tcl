# an unknown ring type
kind     mimarray
name     cuapair_mim_ringx
w        2.0
l        2.0
pattern  AB/BA
ring     x
