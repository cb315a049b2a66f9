include = "signoff/usher.limits.toml"

[[corner]
name = "typ_1p20V_25C"
