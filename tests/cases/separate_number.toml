[[cell]]
name = "mirror_separate_number"
kind = "mirror"
separate = 1
