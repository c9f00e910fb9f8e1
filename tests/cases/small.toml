[[cell]]
name = "nfet_pair_min"
kind = "pair"
w = 0.42
l = 0.15
pattern = "DABBAD"

[[cell]]
name = "pfet_mirror_1_2"
kind = "mirror"
device = "pfet_01v8"
units = [1, 2]
separate = ["B"]
