# w off the manufacturing grid
kind     mimarray
name     cuapair_mim_offgrid
w        15.652
l        15.65
pattern  ABBA/BAAB
