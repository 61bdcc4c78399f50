# an include that names no file
include = "tests/cases/no_such_base.toml"

[[corner]]
name = "slow_1p08V_m40C"
process = "ss"
vdd = 1.08
temp = -40
