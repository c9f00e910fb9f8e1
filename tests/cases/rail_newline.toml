[[cell]]
name = "res_rail"
kind = "resistor"
rail = "vss\n"
