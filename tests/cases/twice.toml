[[cell]]
name = "nfet_pair_w2_l1"
kind = "pair"

[[cell]]
name = "nfet_pair_w2_l1"
kind = "pair"
l = 0.5
