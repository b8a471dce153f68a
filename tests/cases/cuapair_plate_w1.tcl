# two plates of 1.0 by 2 um
kind  plate
name  cuapair_plate_w1
w     1.0
h     2
