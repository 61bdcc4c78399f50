# an included corner given another temperature
include = "tests/cases/corners_include_base.toml"

[[corner]]
name = "typ_1p20V_25C"
temp = 27
