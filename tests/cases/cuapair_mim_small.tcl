# small letters
kind     mimarray
name     cuapair_mim_small
w        2.0
l        2.0
pattern  abba/baab
