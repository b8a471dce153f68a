[[spec]]
name = "settle" "again"
