* evt_tgsel_1 wired wrong: Y inverts S and ignores both data inputs
.subckt evt_tgsel_1 A0 A1 S Y VDD VSS
X0 Y S VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y S VDD VDD sg13_lv_pmos w=0.95u l=0.13u
.ends
