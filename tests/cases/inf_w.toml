[[cell]]
name = "pair_w_inf"
kind = "pair"
w = inf
