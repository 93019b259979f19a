[[corner]]
process = "tt"
temp = 27
