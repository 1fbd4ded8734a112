* char_rc_buf without its .ends
.subckt char_rc_buf A X VDD VSS
Cin A VSS 2f
