# Limits table without the droop row
[[spec]]
name = "f3db"
min = 5.28
max = 7.92

[[spec]]
name = "atten_13m2"
min = 25
