* tie: HI = 1 through a PMOS whose gate is LO, LO = 0 through an NMOS whose gate is HI
.SUBCKT tie HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MN0 LO HI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 HI LO VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
