[[cell]]
name = "res_good"
kind = "resistor"

[[cell]]
name = "res_bad"
kind = "resistor"
width = 0.5
