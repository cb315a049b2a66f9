* tap: substrate tie to VSS and NWell tie to VDD, no devices
.SUBCKT tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
