* char_rc_buf with an output named Y instead of X
.subckt char_rc_buf A Y VDD VSS
Rout A Y 1k
Rleak VDD VSS 1.2meg
.ends char_rc_buf
