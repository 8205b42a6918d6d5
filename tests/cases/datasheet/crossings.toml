# One crossing beyond the datasheet tests' corners
include = "tests/cases/datasheet/config.toml"
name = "cscd-crossings"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
cap = "bcs"
