# the kit's MIM cap on met4, which the array does not draw
kind     mimarray
name     cuapair_mim_cap2
device   cap_mim_m3_2
w        2.0
l        2.0
pattern  AB/BA
