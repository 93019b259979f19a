# Limits table cut off inside a row
[[spec]]
name = "f3db"
min = 5.28
max =
