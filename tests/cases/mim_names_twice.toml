[[cell]]
name = "mim_one_bottom"
kind = "mim_ratio"
ratio = [7, 2]
names = ["c1", "c1"]
