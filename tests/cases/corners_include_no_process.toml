# a corner of its own without its models
include = "tests/cases/corners_include_base.toml"

[[corner]]
name = "slow_1p08V_m40C"
vdd = 1.08
temp = -40
lib = ["build/lib/evtrak_slow_1p08V_m40C.lib"]
