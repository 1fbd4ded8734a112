* aon_buf_x2: X = A on the true supply VDD; VDDV only passes through
.SUBCKT aon_buf_x2 A X VDD VDDV VSS
*.PININFO A:I X:O VDD:B VDDV:B VSS:B
MN0 AN A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP0 AN A VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MN1 X AN VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MP1 X AN VDD VDD sg13_lv_pmos m=1 w=1.88u l=0.13u ng=2
.ENDS
