# Liberty for a corner of an included file whose kit is nokit
include = "tests/cases/corners_nokit.toml"

[[corner]]
name = "typ_1p20V_25C"
lib = ["build/lib/evtrak_typ_1p20V_25C.lib"]
