# no filler cell
[library]
cells = ["evt_inv_1", "evt_tap"]
tap = "evt_tap"
