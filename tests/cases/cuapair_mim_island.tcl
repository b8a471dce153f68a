# a dummy walled in by cap A
kind     mimarray
name     cuapair_mim_island
w        2.0
l        2.0
pattern  AAA/ADA/AAA
