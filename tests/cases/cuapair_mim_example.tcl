# the coupling pair's dict at units of 15.65 um
kind     mimarray
name     cuapair_mim_example
w        15.65
l        15.65
pattern  ABBA/BAAB
exchange rotation
partners {TA TB BA BB}
