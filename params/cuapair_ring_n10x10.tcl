# n-well ring with its n+ tap on VDD around a 10 x 10 um opening
kind  ring
name  cuapair_ring_n10x10
w     10
h     10
ring  n
