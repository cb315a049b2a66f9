* mux4_stack_x2: X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0), every device two halves in series
.SUBCKT mux4_stack_x2 A0 A1 A2 A3 S0 S1 X VDD VSS
*.PININFO A0:I A1:I A2:I A3:I S0:I S1:I X:O VDD:B VSS:B
* SELECT INVERTERS
MN0 S0_B S0 S0_B_N0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN1 S0_B_N0 S0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP0 S0_B S0 S0_B_P0 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP1 S0_B_P0 S0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN2 S1_B S1 S1_B_N0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN3 S1_B_N0 S1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP2 S1_B S1 S1_B_P0 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP3 S1_B_P0 S1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* FIRST LEVEL
MN4 N01 A0 N01_N0 VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN5 N01_N0 A0 N01_A VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN6 N01_A S0_B N01_N1 VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN7 N01_N1 S0_B VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN8 N01 A1 N01_N2 VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN9 N01_N2 A1 N01_B VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN10 N01_B S0 N01_N3 VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN11 N01_N3 S0 VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MP4 N01_P A0 N01_P0 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP5 N01_P0 A0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP6 N01_P S0_B N01_P1 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP7 N01_P1 S0_B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP8 N01 A1 N01_P2 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP9 N01_P2 A1 N01_P VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP10 N01 S0 N01_P3 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP11 N01_P3 S0 N01_P VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MN12 N23 A2 N23_N0 VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN13 N23_N0 A2 N23_A VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN14 N23_A S0_B N23_N1 VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN15 N23_N1 S0_B VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN16 N23 A3 N23_N2 VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN17 N23_N2 A3 N23_B VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN18 N23_B S0 N23_N3 VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN19 N23_N3 S0 VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MP12 N23_P A2 N23_P0 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP13 N23_P0 A2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP14 N23_P S0_B N23_P1 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP15 N23_P1 S0_B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP16 N23 A3 N23_P2 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP17 N23_P2 A3 N23_P VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP18 N23 S0 N23_P3 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP19 N23_P3 S0 N23_P VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
* SECOND LEVEL
MN20 M N01 M_N0 VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN21 M_N0 N01 M_A VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN22 M_A S1_B M_N1 VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN23 M_N1 S1_B VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN24 M N23 M_N2 VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN25 M_N2 N23 M_B VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN26 M_B S1 M_N3 VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN27 M_N3 S1 VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MP20 M_P N01 M_P0 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP21 M_P0 N01 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP22 M_P S1_B M_P1 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP23 M_P1 S1_B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP24 M N23 M_P2 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP25 M_P2 N23 M_P VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP26 M S1 M_P3 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP27 M_P3 S1 M_P VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
* OUTPUT BUFFER
MN28 X_B M X_B_N0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN29 X_B_N0 M VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP28 X_B M X_B_P0 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP29 X_B_P0 M VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN30 X X_B X_N0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=2 m=1
MN31 X_N0 X_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2 m=1
MP30 X X_B X_P0 VDD sg13_lv_pmos w=1.12u l=0.13u ng=2 m=1
MP31 X_P0 X_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2 m=1
.ENDS
