[[cell]]
kind = "pair"
w = 2.0
l = 1.0
