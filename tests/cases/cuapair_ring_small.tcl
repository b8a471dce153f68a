kind  ring
name  cuapair_ring_small
w     0.365
h     10
ring  p
