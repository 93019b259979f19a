[[corner]]
name = "tt"
process = "tt"
temp = "hot"
