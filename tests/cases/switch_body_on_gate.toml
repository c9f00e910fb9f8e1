[[cell]]
name = "sw_body_on_gs"
kind = "switch"
body_net = "gs"
