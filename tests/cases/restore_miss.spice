* Restoration rule case that must give no finding and does

* a correct keeper with two devices gated by Y in parallel at VDD and one held on by VSS at
* the node; the shared inner net touches three devices, so the keeper is no chain, and that
* net is judged alone with pull-ups gated by Y but no inverter of its own
.subckt keeper_parallel A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
MN0 sel_b S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 sel_b S VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN1 node sel_b A0 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 node S A1 VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 node VSS keep VDD sg13_lv_pmos w=0.15u l=0.5u
MP2 keep Y VDD VDD sg13_lv_pmos w=0.15u l=0.5u
MP4 keep Y VDD VDD sg13_lv_pmos w=0.15u l=0.5u
MN3 Y node VSS VSS sg13_lv_nmos w=1.04u l=0.13u
MP3 Y node VDD VDD sg13_lv_pmos w=0.55u l=0.13u
.ends
