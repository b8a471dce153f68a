# a cap B without a cap A
kind     mimarray
name     cuapair_mim_noa
w        2.0
l        2.0
pattern  BB/BB
