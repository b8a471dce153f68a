# a cells list that is never closed
[library]
cells = [
    "cuapair_a",
