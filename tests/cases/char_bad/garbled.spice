* char_rc_buf cut off in the middle of a line
.subckt char_rc_buf A X VDD VSS
Cin A VSS 2f
Edrive drive VSS A VSS 1
=?!(( 0x3f
