* iso_and_x1: Y = A & !ISO, with the ISO pull-down as the clamp
.SUBCKT iso_and_x1 A ISO Y VDDV VSS
*.PININFO A:I ISO:I Y:O VDDV:B VSS:B
MN0 AN A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 AN A VDDV VDDV sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN1 Y AN VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 Y ISO VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP1 net1 AN VDDV VDDV sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2 Y ISO net1 VDDV sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
