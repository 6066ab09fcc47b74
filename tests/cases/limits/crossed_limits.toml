kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "offset"
figure = "offset.offset_col0"
min = 1.0
max = -1.0
