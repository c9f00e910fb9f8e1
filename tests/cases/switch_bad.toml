[[cell]]
name = "sw_good"
kind = "switch"
w = 1.0
l = 0.15

[[cell]]
name = "sw_bad"
kind = "switch"
w = 1.0
l = 0.15
dummy_ratio = 1.0
