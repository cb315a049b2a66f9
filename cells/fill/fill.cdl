* fill: rails and the NWell and pSD band, no devices
.SUBCKT fill VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
