# Limits table with a limit written as text
[[spec]]
name = "f3db"
min = "5.28"
max = 7.92

[[spec]]
name = "atten_13m2"
min = 25

[[spec]]
name = "droop_4m7"
min = 0
max = 1
