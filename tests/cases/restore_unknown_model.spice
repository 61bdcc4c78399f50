* A device of a model that the kit does not have
.subckt unknown_model A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS nfet_weird w=0.42u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.55u l=0.13u
.ends
