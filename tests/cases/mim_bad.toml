[[cell]]
name = "mim_good"
kind = "mim_single"

[[cell]]
name = "mim_bad"
kind = "mim_single"
overhang = 0.9
