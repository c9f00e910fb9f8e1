[[cell]]
name = "mirror_huge_units"
kind = "mirror"
units = [1, 100000]
