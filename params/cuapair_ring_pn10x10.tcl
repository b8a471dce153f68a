# p+ tap ring on VSS inside an n-well ring on VDD, around a 10 x 10 um opening
kind  ring
name  cuapair_ring_pn10x10
w     10
h     10
ring  pn
