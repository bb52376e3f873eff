include = "signoff/cdc.toml"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.62
temp = 0

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.98
temp = 70
