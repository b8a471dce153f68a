# a row of dummies, each joined to the ring through its neighbours, and no ring
kind     mimarray
name     cuapair_mim_reach
w        2.0
l        2.0
pattern  ABBA/DDDD/BAAB
ring     none
exchange rotation
partners {TA TB BA BB}
