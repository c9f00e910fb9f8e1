# A 0.35 um string with met1 links, whose tap pads once stood 0.08 um from the heads' via met1
[[cell]]
name = "res_narrow_met1"
kind = "resistor"
width = 0.35
length = 10.0
segments = 4
link = "met1"
