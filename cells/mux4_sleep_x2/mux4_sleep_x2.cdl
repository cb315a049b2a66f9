* mux4_sleep_x2: X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0), a header and a footer on every stage; X floats asleep
.SUBCKT mux4_sleep_x2 A0 A1 A2 A3 S0 S1 SLEEP SLEEP_B X VDD VSS
*.PININFO A0:I A1:I A2:I A3:I S0:I S1:I SLEEP:I SLEEP_B:I X:O VDD:B VSS:B
* SELECT INVERTERS
MN0 S0_B S0 S0_B_F VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP0 S0_B S0 S0_B_H VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN1 S0_B_F SLEEP_B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP1 S0_B_H SLEEP VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN2 S1_B S1 S1_B_F VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP2 S1_B S1 S1_B_H VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN3 S1_B_F SLEEP_B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP3 S1_B_H SLEEP VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* FIRST LEVEL
MN4 N01 A0 N01_A VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN5 N01_A S0_B N01_F VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN6 N01 A1 N01_B VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN7 N01_B S0 N01_F VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP4 N01_P A0 N01_H VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP5 N01_P S0_B N01_H VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP6 N01 A1 N01_P VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP7 N01 S0 N01_P VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN8 N01_F SLEEP_B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP8 N01_H SLEEP VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN9 N23 A2 N23_A VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN10 N23_A S0_B N23_F VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN11 N23 A3 N23_B VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN12 N23_B S0 N23_F VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP9 N23_P A2 N23_H VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP10 N23_P S0_B N23_H VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP11 N23 A3 N23_P VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP12 N23 S0 N23_P VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN13 N23_F SLEEP_B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP13 N23_H SLEEP VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
* SECOND LEVEL
MN14 M N01 M_A VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN15 M_A S1_B M_F VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN16 M N23 M_B VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN17 M_B S1 M_F VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP14 M_P N01 M_H VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP15 M_P S1_B M_H VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP16 M N23 M_P VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP17 M S1 M_P VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN18 M_F SLEEP_B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP18 M_H SLEEP VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
* OUTPUT BUFFER
MN19 X_B M X_B_F VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP19 X_B M X_B_H VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN20 X_B_F SLEEP_B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP20 X_B_H SLEEP VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN21 X X_B X_F VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP21 X X_B X_H VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MN22 X_F SLEEP_B VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP22 X_H SLEEP VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
.ENDS
