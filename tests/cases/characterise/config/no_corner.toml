[library]
cells = ["inv_x1"]

[[corner]]
name = "typ_1p20V_25C"
