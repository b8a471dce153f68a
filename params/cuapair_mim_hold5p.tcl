# IF hold cap A, 5.000 pF at tt (four units of 1.250 pF)
kind     mimarray
name     cuapair_mim_hold5p
device   cap_mim_m3_1
w        24.835
l        24.835
pattern  AA/AA
dummies  1
ring     p
