* rdffr_x1: retention flip-flop; master and output on VDDV, slave latch and its gating on VDD
* The slave is the delayed dual-feedback latch. Its storage node is LQ, because Q is the pin.
.SUBCKT rdffr_x1 CLK D RESET_B RETN Q VDD VDDV VSS
*.PININFO CLK:I D:I RESET_B:I RETN:I Q:O VDD:B VDDV:B VSS:B

* clock, VDDV
MN0 CN CLK VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 CN CLK VDDV VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN1 CP CN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP1 CP CN VDDV VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1

* master, VDDV: D passes while CLK is low, MB = !(M & RESET_B)
MN2 D CN M VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP2 D CP M VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN3 MB M MN3S VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 MN3S RESET_B VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP3 MB M VDDV VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP4 MB RESET_B VDDV VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN5 M CP MN5S VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 MN5S MB VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP5 M CN MP5S VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP6 MP5S MB VDDV VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN7 MO MB VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP7 MO MB VDDV VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1

* slave gating, VDD: PE = CLK & RETN, CE = !RESET_B & RETN
MN8 PEB CLK MN8S VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN9 MN8S RETN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP8 PEB CLK VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP9 PEB RETN VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN10 PE PEB VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP10 PE PEB VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN11 RETNB RETN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP11 RETNB RETN VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN12 CE RESET_B VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN13 CE RETNB VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP12 CE RESET_B MP12S VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP13 MP12S RETNB VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1

* pass path: the clocked gate, then a gate on RETN itself
MN14 MO PE PX VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP14 MO PEB PX VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN15 PX RETN LQ VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP15 PX RETNB LQ VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1

* clear stack inside the latch, cut by RETN itself
MN16 LQ CE MN16S VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN17 MN16S RETN VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1

* retention latch, VDD: two feedback inverters, the delay stage, the stacked forward stage,
* which PE turns off while the pass path writes LQ. QB2's inverter is long and weak, so that a
* short glitch on LQ passes before QB2 cuts the restoring stack.
MN18 QB1 LQ VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP18 QB1 LQ VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN19 QB2 LQ VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.80u ng=1
MP19 QB2 LQ VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.80u ng=1
MN20 DLY QB1 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.40u ng=1
MP20 DLY QB1 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.40u ng=1
MN21 QB1D DLY VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.40u ng=1
MP21 QB1D DLY VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.40u ng=1
MP22 MP22S QB1D VDD VDD sg13_lv_pmos m=1 w=0.96u l=0.13u ng=1
MP23 MP23S QB2 MP22S VDD sg13_lv_pmos m=1 w=0.96u l=0.13u ng=1
MP25 LQ PE MP23S VDD sg13_lv_pmos m=1 w=0.96u l=0.13u ng=1
MN25 LQ PEB MN25S VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN22 MN25S QB2 MN22S VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN23 MN22S QB1D VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1

* output, VDDV, from QB1, so that the slow QB2 stays off the clock-to-Q path
MN24 Q QB1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP24 Q QB1 VDDV VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
