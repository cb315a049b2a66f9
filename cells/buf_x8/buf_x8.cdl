* buf_x8: X = A, an output inverter of eight inv_x1 fingers
.SUBCKT buf_x8 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
* INPUT INVERTER
MN0 X_B A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP0 X_B A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
* OUTPUT INVERTER
MN1 X X_B VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8 m=1
MP1 X X_B VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8 m=1
.ENDS
