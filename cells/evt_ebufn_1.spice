* evt_ebufn_1 schematic

.subckt evt_ebufn_1 A TE_B Z VDD VSS
* data inverter
MN0 a_b A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 a_b A VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
* enable inverter
MN1 en TE_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP1 en TE_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
* output stack, data devices at the rails and enable devices on Z
MN2 n_mid a_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 Z en n_mid VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 p_mid a_b VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MP3 Z TE_B p_mid VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
.ends
