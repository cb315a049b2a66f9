[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

# The all-low term loses its closing parentheses
[[cell]]
name = "mux4_zigzag_x2"
legal = "(SLEEP ^ SLEEP_B) & (!SLEEP | !(A0 | A1 | A2 | A3 | S0 | S1"
