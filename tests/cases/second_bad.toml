[[cell]]
name = "nfet_pair_w2_l1"
kind = "pair"
w = 2.0
l = 1.0

[[cell]]
name = "nfet_mirror_w03"
kind = "mirror"
w = 0.3
l = 1.0
units = [1, 2]
