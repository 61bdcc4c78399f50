* An X call of a subcircuit that no netlist defines
.subckt undefined_call A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
X0 A Y VDD VSS mystery_inverter
MN0 node A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
