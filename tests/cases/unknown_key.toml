[[cell]]
name = "nfet_pair_w2"
kind = "pair"
width = 2.0
