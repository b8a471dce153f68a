# a cell table without its name
[library]
cells = ["cuapair_a"]

[[cell]]
parasitics = "rc"
