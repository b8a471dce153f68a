# l one grid step below the least capm width
kind     mimarray
name     cuapair_mim_short
w        1.0
l        0.995
pattern  AB/BA
