[[spec]]
name = "settle"
max = 2

[[spec]]
name = "settle"
max = 3
