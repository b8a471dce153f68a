# sides of an odd number of grid steps, two rings of dummies and a pn ring
kind     mimarray
name     cuapair_mim_odd
w        3.005
l        2.015
pattern  ABBA/BAAB
dummies  2
ring     pn
exchange rotation
partners {TA TB BA BB}
