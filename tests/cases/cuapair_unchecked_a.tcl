kind  unchecked
name  cuapair_unchecked_a
