[[cell]]
name = "pair_w_nan"
kind = "pair"
w = nan
