* cfglat_base: Q = D while EN is high, held while EN is low
.SUBCKT cfglat_base D EN Q VDD VSS
*.PININFO D:I EN:I Q:O VDD:B VSS:B
* ENABLE INVERTER
MN0 EN_B EN VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP0 EN_B EN VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* INPUT CLOCKED INVERTER
MN1 DB D DB_N VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN2 DB_N EN VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP1 DB D DB_P VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP2 DB_P EN_B VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* STORAGE LOOP
MN3 QI DB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP3 QI DB VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN4 DB QI FB_N VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN5 FB_N EN_B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP4 DB QI FB_P VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP5 FB_P EN VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* OUTPUT BUFFER
MN6 Q DB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP6 Q DB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
