kind  ring
name  cuapair_ring_leading
w     10.0
h     010
ring  p
