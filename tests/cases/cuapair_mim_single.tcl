# one cap of four units with an n ring
kind     mimarray
name     cuapair_mim_single
w        2.0
l        2.0
pattern  AA/AA
ring     n
