[[corner]]
name = "ss"
process = "ss"
temp = 85
res = "high"
cap = "low"
