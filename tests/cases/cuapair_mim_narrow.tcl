# w one grid step below the least capm width
kind     mimarray
name     cuapair_mim_narrow
w        0.995
l        1.0
pattern  AB/BA
