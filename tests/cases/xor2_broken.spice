* XOR2_X1 with a device line that ngspice refuses
.subckt XOR2_X1 A B Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos_unknown w=0.64u l=0.13u pre_layout=0
X1 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
.ends XOR2_X1
