[[cell]]
name = "res_w1"
kind = "resistor"
w = 1.0
