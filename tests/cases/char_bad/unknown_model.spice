* char_rc_buf with a device of a model the kit does not have
.subckt char_rc_buf A X VDD VSS
X0 X A VSS VSS sg13_lv_nmoz w=0.64u l=0.13u
Rleak VDD VSS 1.2meg
.ends char_rc_buf
