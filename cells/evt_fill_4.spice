* evt_fill_4 schematic

.subckt evt_fill_4 VDD VSS
.ends
