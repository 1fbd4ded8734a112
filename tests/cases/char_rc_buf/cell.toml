# Ideal buffer for hand calculations: a unity VCVS behind 1 kohm, 2 fF on A, 1.2 Mohm across
# the supply, and a CCCS that draws the output current from VDD
name = "char_rc_buf"
rows = 1

[supplies]
VDD = "primary_power"
VSS = "primary_ground"

[[pin]]
name = "A"
direction = "input"
power = "VDD"

[[pin]]
name = "X"
direction = "output"
power = "VDD"
function = "A"
