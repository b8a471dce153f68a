kind  ring
name  cuapair_ring_kind
w     5
h     5
ring  x
