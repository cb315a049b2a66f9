* buf_x4: X = A, an output inverter of four inv_x1 fingers
.SUBCKT buf_x4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
* INPUT INVERTER
MN0 X_B A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 X_B A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* OUTPUT INVERTER
MN1 X X_B VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP1 X X_B VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
.ENDS
