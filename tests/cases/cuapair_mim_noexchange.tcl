# the coupling pair's dict without exchange
kind     mimarray
w        15.65
l        15.65
pattern  ABBA/BAAB
name     cuapair_mim_noexchange
