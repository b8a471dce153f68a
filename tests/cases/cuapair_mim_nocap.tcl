# dummies alone
kind     mimarray
name     cuapair_mim_nocap
w        2.0
l        2.0
pattern  DD/DD
