[[spec]]
name = "settle"
max 2
