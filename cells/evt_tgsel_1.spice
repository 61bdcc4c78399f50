* evt_tgsel_1 schematic

.subckt evt_tgsel_1 A0 A1 S Y VDD VSS
* select inverter
MN0 sel_b S VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 sel_b S VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
* transmission gates, A0 while S is low and A1 while S is high
MN1 node sel_b A0 VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MP1 node S A0 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MN2 node S A1 VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MP2 node sel_b A1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
* output inverter
MN3 Y node VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 Y node VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
.ends
