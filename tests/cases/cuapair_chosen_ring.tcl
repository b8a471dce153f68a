kind     chosen
name     cuapair_chosen_ring
