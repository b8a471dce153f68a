[library]
cells = [
    "cuapair_a",
