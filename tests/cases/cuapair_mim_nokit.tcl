# a device that no kit here has
kind     mimarray
name     cuapair_mim_nokit
device   nokit
w        2.0
l        2.0
pattern  AB/BA
