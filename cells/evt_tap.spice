* evt_tap schematic

.subckt evt_tap VDD VSS
.ends
