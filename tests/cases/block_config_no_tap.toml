# no tap named
[library]
cells = ["evt_inv_1", "evt_tap", "evt_fill_1", "evt_fill_2", "evt_fill_4"]
