* aon_buf_x2 drawn wrongly, with both PMOS on VDDV, for the swing bench to refuse
.SUBCKT aon_buf_x2 A X VDD VDDV VSS
*.PININFO A:I X:O VDD:B VDDV:B VSS:B
MN0 AN A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP0 AN A VDDV VDDV sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MN1 X AN VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MP1 X AN VDDV VDDV sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
.ENDS
