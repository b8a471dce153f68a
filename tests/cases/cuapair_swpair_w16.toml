# cuapair_swpair_w16

[[cell]]
name = "cuapair_swpair_w16"
bench = "swpair"
reason = "an analog switch pair has no logic function; its on-resistance bench stands in"
parasitics = "rc"

[[spec]]
name = "ron_a_w16"
about = "On-resistance of switch A of cuapair_swpair_w16"
figure = "swpair.ron_a_w16_ohm"
max = 160
unit = "ohm"

[[spec]]
name = "ron_b_w16"
about = "On-resistance of switch B of cuapair_swpair_w16"
figure = "swpair.ron_b_w16_ohm"
max = 160
unit = "ohm"

[[spec]]
name = "ron_match_w16"
about = "On-resistance difference of A and B of cuapair_swpair_w16, mean + 3 sigma of 20 mismatch samples"
figure = "swpair.ron_match_w16_pct"
max = 3.5
unit = "%"
samples = 20
statistic = "3sigma"
corners = ["tt", "ss_1v10", "ff_1v32"]

