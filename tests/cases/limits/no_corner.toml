kind = "analog"
kit = "sky130"

[[spec]]
name = "sf_gain"
figure = "transfer.sf_gain"
min = 0.75
