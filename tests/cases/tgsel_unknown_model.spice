* evt_tgsel_1 with a transistor model that the kit does not have
.subckt evt_tgsel_1 A0 A1 S Y VDD VSS
X0 Y S VSS VSS sg13_lv_nmos_missing w=0.74u l=0.13u
X1 Y S VDD VDD sg13_lv_pmos w=0.95u l=0.13u
.ends
