# The ideal RC buffer with a second output, XB, that the description leaves out. XB copies A
# through its own 1 kohm, and a second CCCS draws XB's current from VDD, so the least load on XB
# shows in the internal energy of X.
name = "char_rc_pair"
rows = 1
left_out = { XB = "A second copy of X, left out to test the characteriser's load on it." }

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
