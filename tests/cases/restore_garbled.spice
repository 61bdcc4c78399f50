* A netlist cut short inside a subcircuit, with a device line of two nets
.subckt garbled A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A sg13_lv_nmos
MP0 Y A VDD VDD sg13_lv_pmos w=0.55u l=0.13u
