* Restoration rule cases that must each give a finding

* evt_nsel_1 without its pull-up, M lines
.subckt nsel_no_pullup A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
MN0 sel_b S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 sel_b S VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN1 node sel_b A0 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 node S A1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 Y node VSS VSS sg13_lv_nmos w=1.04u l=0.13u
MP3 Y node VDD VDD sg13_lv_pmos w=0.55u l=0.13u
.ends

* evt_nsel_1 without its pull-up, X calls
.subckt nsel_no_pullup_x A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
X0 sel_b S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 sel_b S VDD VDD sg13_lv_pmos w=0.55u l=0.13u
X2 node sel_b A0 VSS sg13_lv_nmos w=0.74u l=0.13u
X3 node S A1 VSS sg13_lv_nmos w=0.74u l=0.13u
X5 Y node VSS VSS sg13_lv_nmos w=1.04u l=0.13u
X6 Y node VDD VDD sg13_lv_pmos w=0.55u l=0.13u
.ends

* pull-up gated by the select input
.subckt nsel_pullup_on_s A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
MN0 sel_b S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 sel_b S VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN1 node sel_b A0 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 node S A1 VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 node S VDD VDD sg13_lv_pmos w=0.15u l=1.0u
MN3 Y node VSS VSS sg13_lv_nmos w=1.04u l=0.13u
MP3 Y node VDD VDD sg13_lv_pmos w=0.55u l=0.13u
.ends

* pull-up with its gate tied to VSS, always on
.subckt nsel_pullup_tied A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
MN0 sel_b S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 sel_b S VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN1 node sel_b A0 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 node S A1 VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 node VSS VDD VDD sg13_lv_pmos w=0.15u l=1.0u
MN3 Y node VSS VSS sg13_lv_nmos w=1.04u l=0.13u
MP3 Y node VDD VDD sg13_lv_pmos w=0.55u l=0.13u
.ends

* the structure of evt_nxor2_1 without its pull-up; the inverter that makes a_b does not
* exempt node
.subckt nxor2_no_pullup A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 a_b A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 a_b A VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN1 b_b B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 b_b B VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN2 node b_b A VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 node B a_b VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 Y node VSS VSS sg13_lv_nmos w=1.04u l=0.13u
MP4 Y node VDD VDD sg13_lv_pmos w=0.55u l=0.13u
.ends

* node drives a NAND input besides its inverter
.subckt nsel_node_on_nand A0 A1 S B Y Z VDD VSS
*.PININFO A0:I A1:I S:I B:I Y:O Z:O VDD:B VSS:B
MN0 sel_b S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 sel_b S VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN1 node sel_b A0 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 node S A1 VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 node Y VDD VDD sg13_lv_pmos w=0.15u l=1.0u
MN3 Y node VSS VSS sg13_lv_nmos w=1.04u l=0.13u
MP3 Y node VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN4 Z node mid VSS sg13_lv_nmos w=0.74u l=0.13u
MN5 mid B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP4 Z node VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MP5 Z B VDD VDD sg13_lv_pmos w=0.55u l=0.13u
.ends

* evt_nsel_1 without its output inverter and pull-up, so that the port Y is the pass node
.subckt nsel_bare A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
MN0 sel_b S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 sel_b S VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN1 Y sel_b A0 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 Y S A1 VSS sg13_lv_nmos w=0.74u l=0.13u
.ends

* a series keeper held on throughout
.subckt keeper_held A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
MN0 sel_b S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 sel_b S VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN1 node sel_b A0 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 node S A1 VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 node VSS keep VDD sg13_lv_pmos w=0.15u l=0.5u
MP2 keep VSS VDD VDD sg13_lv_pmos w=0.15u l=0.5u
MN3 Y node VSS VSS sg13_lv_nmos w=1.04u l=0.13u
MP3 Y node VDD VDD sg13_lv_pmos w=0.55u l=0.13u
.ends

* a series keeper with one device gated by Y and one by the select input
.subckt keeper_on_s A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
MN0 sel_b S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 sel_b S VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN1 node sel_b A0 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 node S A1 VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 node Y keep VDD sg13_lv_pmos w=0.15u l=0.5u
MP2 keep S VDD VDD sg13_lv_pmos w=0.15u l=0.5u
MN3 Y node VSS VSS sg13_lv_nmos w=1.04u l=0.13u
MP3 Y node VDD VDD sg13_lv_pmos w=0.55u l=0.13u
.ends

* two levels of nMOS pass devices with a pull-up gated by S0 on a first-level net, which
* reaches no gate
.subckt nmux4_low_pullup A0 A1 A2 A3 S0 S1 Y VDD VSS
*.PININFO A0:I A1:I A2:I A3:I S0:I S1:I Y:O VDD:B VSS:B
MN0 s0_b S0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 s0_b S0 VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN1 s1_b S1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 s1_b S1 VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN2 low s0_b A0 VSS sg13_lv_nmos w=1.0u l=0.13u
MN3 low S0 A1 VSS sg13_lv_nmos w=1.0u l=0.13u
MP3 low S0 VDD VDD sg13_lv_pmos w=0.15u l=1.0u
MN4 high s0_b A2 VSS sg13_lv_nmos w=1.0u l=0.13u
MN5 high S0 A3 VSS sg13_lv_nmos w=1.0u l=0.13u
MN6 node s1_b low VSS sg13_lv_nmos w=1.0u l=0.13u
MN7 node S1 high VSS sg13_lv_nmos w=1.0u l=0.13u
MP2 node Y VDD VDD sg13_lv_pmos w=0.15u l=1.0u
MN8 Y node VSS VSS sg13_lv_nmos w=1.04u l=0.13u
MP8 Y node VDD VDD sg13_lv_pmos w=0.55u l=0.13u
.ends

* the structure of evt_nxor2_1 with the pMOS of the !A stage gated by B, so that a_b is no
* static CMOS stage
.subckt nxor2_stage_on_b A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 a_b A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 a_b B VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN1 b_b B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 b_b B VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MN2 node b_b A VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 node B a_b VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 node Y VDD VDD sg13_lv_pmos w=0.15u l=1.0u
MN4 Y node VSS VSS sg13_lv_nmos w=1.04u l=0.13u
MP4 Y node VDD VDD sg13_lv_pmos w=0.55u l=0.13u
.ends
