# a configuration with no cell
kind = "cells"

[[spec]]
name = "cuapair_a"
