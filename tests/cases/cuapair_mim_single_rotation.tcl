# a single cap that names a rotation
kind     mimarray
w        2.0
l        2.0
pattern  AA/AA
ring     n
name     cuapair_mim_single_rotation
exchange rotation
