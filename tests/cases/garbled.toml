[[cell]
name = "nfet_pair_w2_l1
kind = pair
