[[cell]]
name = "mim_top"
kind = "mim_ratio"
top = "top\n"
