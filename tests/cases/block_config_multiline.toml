# library of five row cells, one per line
[library]
cells = [
    "evt_inv_1",   # logic
    "evt_tap",
    "evt_fill_1", "evt_fill_2",
    "evt_fill_4",
]
tap = "evt_tap"

[routed]
odb = "build/block/muxrow.odb"
