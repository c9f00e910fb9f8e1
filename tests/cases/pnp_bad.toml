[[cell]]
name = "pnp_good"
kind = "pnp"

[[cell]]
name = "pnp_bad"
kind = "pnp"
rows = 3
columns = 5
