# Kit buffer described as our cells are, to compare the characteriser with the kit's Liberty
name = "sg13g2_buf_2"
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
