kind     diffpair
name     cuapair_diffpair_early
w        2.0
