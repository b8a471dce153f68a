# a third cap letter
kind     mimarray
name     cuapair_mim_letter
w        2.0
l        2.0
pattern  ACCA/CAAC
