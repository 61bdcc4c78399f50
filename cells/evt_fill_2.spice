* evt_fill_2 schematic

.subckt evt_fill_2 VDD VSS
.ends
