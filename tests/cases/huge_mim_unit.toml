[[cell]]
name = "mim_huge_unit"
kind = "mim_single"
unit_w = 1e6
