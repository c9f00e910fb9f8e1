[[cell]]
name = "mirror_huge_fingers"
kind = "mirror"
fingers = 100000
