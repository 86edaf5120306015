include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "ff_cold_high"
process = "ff"
vdd = 1.32
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"
