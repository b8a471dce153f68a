[[spec]]
name = "settle"
max = 2
max = 3
