* evt_nsel_1 schematic

.subckt evt_nsel_1 A0 A1 S Y VDD VSS
* select inverter
MN0 sel_b S VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 sel_b S VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
* nMOS pass devices, A0 while S is low and A1 while S is high
MN1 node sel_b A0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 node S A1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* level-restoring pull-up, on while Y is low
MP1 node Y VDD VDD sg13_lv_pmos w=0.15u l=1.0u ng=1 m=1
* output inverter with a low switching point
MN3 Y node VSS VSS sg13_lv_nmos w=1.04u l=0.13u ng=1 m=1
MP3 Y node VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
.ends
