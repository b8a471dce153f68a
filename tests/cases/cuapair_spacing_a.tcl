kind  spacing
name  cuapair_spacing_a
