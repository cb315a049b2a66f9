* cfglat_sleepystack: Q = D while EN is high, held while EN is low, sleepy stack on every device
.SUBCKT cfglat_sleepystack D EN SLEEP SLEEP_B Q VDD VSS
*.PININFO D:I EN:I SLEEP:I SLEEP_B:I Q:O VDD:B VSS:B
* ENABLE INVERTER
MN0 EN_B EN EN_B_N0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN1 EN_B_N0 EN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN2 EN_B_N0 SLEEP_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP0 EN_B EN EN_B_P0 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP1 EN_B_P0 EN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP2 EN_B_P0 SLEEP VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* INPUT CLOCKED INVERTER
MN3 DB D DB_N0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN4 DB_N0 D DB_N VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN5 DB_N0 SLEEP_B DB_N VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN6 DB_N EN DB_N1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN7 DB_N1 EN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN8 DB_N1 SLEEP_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP3 DB D DB_P0 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP4 DB_P0 D DB_P VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP5 DB_P0 SLEEP DB_P VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP6 DB_P EN_B DB_P1 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP7 DB_P1 EN_B VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP8 DB_P1 SLEEP VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* STORAGE LOOP
MN9 QI DB QI_N0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN10 QI_N0 DB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN11 QI_N0 SLEEP_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP9 QI DB QI_P0 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP10 QI_P0 DB VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP11 QI_P0 SLEEP VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN12 DB QI FB_N0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN13 FB_N0 QI FB_N VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN14 FB_N0 SLEEP_B FB_N VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN15 FB_N EN_B FB_N1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN16 FB_N1 EN_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN17 FB_N1 SLEEP_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP12 DB QI FB_P0 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP13 FB_P0 QI FB_P VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP14 FB_P0 SLEEP FB_P VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP15 FB_P EN FB_P1 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP16 FB_P1 EN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP17 FB_P1 SLEEP VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* OUTPUT BUFFER
MN18 Q DB Q_N0 VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
MN19 Q_N0 DB VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
MN20 Q_N0 SLEEP_B VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
MP18 Q DB Q_P0 VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
MP19 Q_P0 DB VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
MP20 Q_P0 SLEEP VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
.ENDS
