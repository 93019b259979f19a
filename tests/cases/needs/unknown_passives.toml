[[corner]]
name = "ss"
process = "ss"
temp = 85
res = "medium"
cap = "medium"
