* evt_inv_1 schematic

.subckt evt_inv_1 A Y VDD VSS
* two fingers each
MN0 Y A VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
MP1 Y A VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
.ends
