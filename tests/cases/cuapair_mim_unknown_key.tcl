# a switch pair's key
kind     mimarray
name     cuapair_mim_unknown_key
w        2.0
l        2.0
pattern  ABBA/BAAB
fingers  4
