* char_rc_buf with its output tied low, so no output edge can be measured
.subckt char_rc_buf A X VDD VSS
Cin A VSS 2f
Rout X VSS 1k
Rleak VDD VSS 1.2meg
.ends char_rc_buf
