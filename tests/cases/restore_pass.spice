* Restoration rule cases that must give no finding

* evt_nsel_1 as drawn, M lines
.subckt nsel_drawn A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
MN0 sel_b S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 sel_b S VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN1 node sel_b A0 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 node S A1 VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 node Y VDD VDD sg13_lv_pmos w=0.15u l=1.0u
MN3 Y node VSS VSS sg13_lv_nmos w=1.04u l=0.13u
MP3 Y node VDD VDD sg13_lv_pmos w=0.55u l=0.13u
.ends

* evt_nsel_1 as drawn, X calls as signoff extract writes them
.subckt nsel_drawn_x A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
X0 sel_b S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 sel_b S VDD VDD sg13_lv_pmos w=0.55u l=0.13u
X2 node sel_b A0 VSS sg13_lv_nmos w=0.74u l=0.13u
X3 node S A1 VSS sg13_lv_nmos w=0.74u l=0.13u
X4 VDD Y node VDD sg13_lv_pmos w=0.15u l=1u
X5 Y node VSS VSS sg13_lv_nmos w=1.04u l=0.13u
X6 Y node VDD VDD sg13_lv_pmos w=0.55u l=0.13u
.ends

* transmission-gate node behind an output inverter
.subckt tg_node A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
MN0 sel_b S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 sel_b S VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN1 node sel_b A0 VSS sg13_lv_nmos w=0.46u l=0.13u
MP1 node S A0 VDD sg13_lv_pmos w=0.60u l=0.13u
MN2 node S A1 VSS sg13_lv_nmos w=0.46u l=0.13u
MP2 node sel_b A1 VDD sg13_lv_pmos w=0.60u l=0.13u
MN3 Y node VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP3 Y node VDD VDD sg13_lv_pmos w=0.95u l=0.13u
.ends

* static CMOS stack, a two-input NAND
.subckt nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A mid VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 mid B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=0.55u l=0.13u
.ends

* tri-state output, enable devices on Z
.subckt tristate A TE_B Z VDD VSS
*.PININFO A:I TE_B:I Z:O VDD:B VSS:B
MN0 en TE_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 en TE_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN1 a_b A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 a_b A VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN2 Z en mid_n VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 mid_n a_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 Z TE_B mid_p VDD sg13_lv_pmos w=0.95u l=0.13u
MP3 mid_p a_b VDD VDD sg13_lv_pmos w=0.95u l=0.13u
.ends

* tie high: a diode-connected nMOS holds the gate of the output pMOS low
.subckt tie_high L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MN0 gate_low gate_low VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 L_HI gate_low VDD VDD sg13_lv_pmos w=0.55u l=0.13u
.ends

* tie low: a diode-connected pMOS holds the gate of the output nMOS high
.subckt tie_low L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MP0 gate_high gate_high VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN0 L_LO gate_high VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends

* nMOS XOR with its pull-up: node = B ? !A : A, restored
.subckt nxor2_restored A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 a_b A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 a_b A VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN1 b_b B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 b_b B VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN2 node b_b A VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 node B a_b VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 node Y VDD VDD sg13_lv_pmos w=0.15u l=1.0u
MN4 Y node VSS VSS sg13_lv_nmos w=1.04u l=0.13u
MP4 Y node VDD VDD sg13_lv_pmos w=0.55u l=0.13u
.ends

* two levels of nMOS pass devices, the structure of evt_nmux4_1: the first-level nets end
* at the second-level diffusion and reach no gate
.subckt nmux4_levels A0 A1 A2 A3 S0 S1 Y VDD VSS
*.PININFO A0:I A1:I A2:I A3:I S0:I S1:I Y:O VDD:B VSS:B
MN0 s0_b S0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 s0_b S0 VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN1 s1_b S1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 s1_b S1 VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN2 low s0_b A0 VSS sg13_lv_nmos w=1.0u l=0.13u
MN3 low S0 A1 VSS sg13_lv_nmos w=1.0u l=0.13u
MN4 high s0_b A2 VSS sg13_lv_nmos w=1.0u l=0.13u
MN5 high S0 A3 VSS sg13_lv_nmos w=1.0u l=0.13u
MN6 node s1_b low VSS sg13_lv_nmos w=1.0u l=0.13u
MN7 node S1 high VSS sg13_lv_nmos w=1.0u l=0.13u
MP2 node Y VDD VDD sg13_lv_pmos w=0.15u l=1.0u
MN8 Y node VSS VSS sg13_lv_nmos w=1.04u l=0.13u
MP8 Y node VDD VDD sg13_lv_pmos w=0.55u l=0.13u
.ends

* inverter, a data driver for the block cases
.subckt inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.55u l=0.13u
.ends

* evt_nsel_1 with its keeper split in two series devices, the one by the node gated by Y
.subckt keeper_series A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
MN0 sel_b S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 sel_b S VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN1 node sel_b A0 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 node S A1 VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 node Y keep VDD sg13_lv_pmos w=0.15u l=0.5u
MP2 keep VSS VDD VDD sg13_lv_pmos w=0.15u l=0.5u
MN3 Y node VSS VSS sg13_lv_nmos w=1.04u l=0.13u
MP3 Y node VDD VDD sg13_lv_pmos w=0.55u l=0.13u
.ends

* the same keeper with the device gated by Y on the VDD side
.subckt keeper_series_swapped A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
MN0 sel_b S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 sel_b S VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN1 node sel_b A0 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 node S A1 VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 node VSS keep VDD sg13_lv_pmos w=0.15u l=0.5u
MP2 keep Y VDD VDD sg13_lv_pmos w=0.15u l=0.5u
MN3 Y node VSS VSS sg13_lv_nmos w=1.04u l=0.13u
MP3 Y node VDD VDD sg13_lv_pmos w=0.55u l=0.13u
.ends
