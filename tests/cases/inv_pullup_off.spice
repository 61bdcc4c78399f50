* evt_inv_1 with its PFET gate tied to VDD, so Y never rises
.subckt evt_inv_1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 Y VDD VDD VDD sg13_lv_pmos ad=0.323p pd=2.58u as=0.323p ps=2.58u w=0.95u l=0.13u pre_layout=0
.ends evt_inv_1
