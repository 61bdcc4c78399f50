# Liberty files for the included corners, and a corner of its own
include = "tests/cases/corners_include_base.toml"

[library]
cells = ["evt_inv_1", "evt_tap"]
tap = "evt_tap"

[[corner]]
name = "typ_1p20V_25C"
lib = [
    "build/lib/evtrak_typ_1p20V_25C.lib",  # own cells
    "build/lib/extra.lib",
]

[[corner]]
name = "slow_1p08V_125C"
lib = ["build/lib/evtrak_slow_1p08V_125C.lib"]

[[corner]]
name = "slow_1p08V_m40C"
process = "ss"
vdd = 1.08
temp = -40
lib = ["build/lib/evtrak_slow_1p08V_m40C.lib"]
