[[cell]]
name = "nfet_pair_w03"
kind = "pair"
w = 0.3
l = 1.0
