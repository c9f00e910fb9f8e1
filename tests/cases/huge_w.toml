[[cell]]
name = "pair_w_1e9"
kind = "pair"
w = 1e9
