# Cells of the file-writing tests, as first built

[[cell]]
name = "pair_a"
kind = "pair"
device = "nfet_01v8"
w = 2.0
l = 1.0

[[cell]]
name = "pair_b"
kind = "pair"
device = "pfet_01v8"
w = 2.0
l = 1.0

[[cell]]
name = "mirror_c"
kind = "mirror"
device = "nfet_01v8"
w = 2.0
l = 1.0
units = [1, 2]
