include = "tests/cases/config_limits.toml"

[[corner]]
name = "ss_cold"
vdd = 1.1
temp = -40
params = {vbias = 0.5, mode = "fast"}

[library]
cells = [
    "cuapair_a",  # the first
    "cuapair_b",
]
layout = ""

[[spec]]
name = "settle"
figure = "tran.settle_mv"   # a comment after a value
max = 2
about = "a \"quoted\" word and a # that is no comment"
samples = 40
stretch = false
corners = ["tt", "ss_cold"]
