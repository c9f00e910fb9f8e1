# integrator with its sizing record named from this folder

[[cell]]
name = "integrator"
kind = "integrator"
sizing = "../../design/sizing.toml"
