# p+ tap ring on VSS around a 10 x 10 um opening
kind  ring
name  cuapair_ring_p10x10
w     10
h     10
ring  p
