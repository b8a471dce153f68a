# two cells in [library], one more as a [[cell]] of its own
kind = "cells"

[library]
cells = ["cuapair_a", "cuapair_b"]
layout = "build/mag/{cell}.mag"

[[cell]]
name = "cuapair_c"
parasitics = "rc"

[[spec]]
name = "row"
