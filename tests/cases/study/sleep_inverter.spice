* sleep_inverter: Y = !A, cut from both rails while SLEEP is high
.subckt sleep_inverter A SLEEP SLEEP_B Y VDD VSS
* The header and footer are narrow so that the charge their gates couple onto Y as the cell
* falls asleep stays small against what the retention current moves
X0 vdd_v SLEEP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X1 Y A vdd_v VDD sg13_lv_pmos w=1.12u l=0.13u
X2 Y A vss_v VSS sg13_lv_nmos w=0.74u l=0.13u
X3 vss_v SLEEP_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends sleep_inverter
