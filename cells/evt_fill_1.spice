* evt_fill_1 schematic

.subckt evt_fill_1 VDD VSS
.ends
