# Input pair with W = 2 µm, saved as Latin-1
[[cell]]
name = "nfet_pair_w2_l1"
kind = "pair"
w = 2.0
