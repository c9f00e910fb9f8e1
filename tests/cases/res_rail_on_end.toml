[[cell]]
name = "res_rail_on_a"
kind = "resistor"
rail = "a"
