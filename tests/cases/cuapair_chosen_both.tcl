kind     chosen
name     cuapair_chosen_both
checked  {ring centroid}
