kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "sf_gain"
figure = "sf_gain"
min = 0.75
