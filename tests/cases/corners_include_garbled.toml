# an array that is never closed
include = "tests/cases/corners_include_base.toml"

[[corner]]
name = "typ_1p20V_25C"
lib = ["build/lib/evtrak_typ_1p20V_25C.lib"
