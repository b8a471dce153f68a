kind  ring
name  cuapair_ring_hex
w     10
h     0x0a
ring  p
