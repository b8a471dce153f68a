# an unquoted name in the cells list
[library]
cells = ["cuapair_a", cuapair_b]
