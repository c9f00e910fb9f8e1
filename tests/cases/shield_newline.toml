[[cell]]
name = "mim_shield"
kind = "mim_single"
shield = "vss\n"
