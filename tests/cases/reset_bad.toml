[[cell]]
name = "rs_good"
kind = "reset_switch"

[[cell]]
name = "rs_bad"
kind = "reset_switch"
w2 = 0.4
