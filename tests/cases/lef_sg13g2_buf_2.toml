# Kit cell sg13g2_buf_2 described as one of ours, for the LEF writer test
name = "sg13g2_buf_2"
rows = 1

[supplies]
VDD = "primary_power"
VSS = "primary_ground"

[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "X"
direction = "output"
