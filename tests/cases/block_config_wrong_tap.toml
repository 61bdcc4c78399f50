# the inverter named as the tap
[library]
cells = ["evt_inv_1", "evt_tap", "evt_fill_1", "evt_fill_2", "evt_fill_4"]
tap = "evt_inv_1"
