# Limits table with a row that has no limit
[[spec]]
name = "f3db"
min = 5.28
max = 7.92

[[spec]]
name = "atten_13m2"
unit = "dB"

[[spec]]
name = "droop_4m7"
min = 0
max = 1
