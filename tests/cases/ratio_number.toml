[[cell]]
name = "mim_ratio_number"
kind = "mim_ratio"
ratio = 20
