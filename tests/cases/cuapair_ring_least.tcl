kind  ring
name  cuapair_ring_least
w     0.37
h     0.37
ring  pn
