[[cell]]
name = "res_huge_segments"
kind = "resistor"
segments = 1000000
