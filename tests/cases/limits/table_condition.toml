kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "sf_gain"
figure = "transfer.sf_gain"
min = 0.75
at = { trim = { code = 3 } }
