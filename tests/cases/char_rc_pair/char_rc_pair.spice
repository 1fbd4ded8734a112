* char_rc_pair: ideal RC buffer with a second output for the left-out port tests
.subckt char_rc_pair A X XB VDD VSS
Cin A VSS 2f
Edrive drive VSS A VSS 1
Vsense drive out 0
Rout out X 1k
Fsupply VDD VSS Vsense 1
Ecopy copy VSS A VSS 1
Vcopy copy outb 0
Rcopy outb XB 1k
Fcopy VDD VSS Vcopy 1
Rleak VDD VSS 1.2meg
.ends char_rc_pair
