# a cell name with a space in it
[library]
cells = ["cuapair a"]
