# rows of four and three units
kind     mimarray
name     cuapair_mim_rows
w        2.0
l        2.0
pattern  ABBA/BAA
