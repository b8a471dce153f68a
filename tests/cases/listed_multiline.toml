# the cells list over several lines
[library]
cells = [
    "cuapair_a",
    "cuapair_b",
]
