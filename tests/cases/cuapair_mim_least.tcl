# units of 1 um, the least capm width
kind     mimarray
name     cuapair_mim_least
w        1.0
l        1.0
pattern  AB/BA
exchange rotation
partners {TA TB BA BB}
