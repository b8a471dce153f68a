# coupling caps A and B, 1.997 pF each at tt (four units of 0.4993 pF)
kind     mimarray
name     cuapair_mim_pair2p
device   cap_mim_m3_1
w        15.65
l        15.65
pattern  ABBA/BAAB
dummies  1
ring     p
exchange rotation
partners {TA TB BA BB}
