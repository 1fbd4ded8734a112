* char_rc_buf: ideal RC buffer for the characteriser's hand calculations
.subckt char_rc_buf A X VDD VSS
Cin A VSS 2f
Edrive drive VSS A VSS 1
Vsense drive out 0
Rout out X 1k
Fsupply VDD VSS Vsense 1
Rleak VDD VSS 1.2meg
.ends char_rc_buf
