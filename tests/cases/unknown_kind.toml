[[cell]]
name = "res_w1"
kind = "inductor"
w = 1.0
