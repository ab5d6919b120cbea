* XOR2_X1 whose output is held at VSS and never switches
.subckt XOR2_X1 A B Y VDD VSS
CA A VSS 2f
CB B VSS 2f
RY Y VSS 1k
.ends XOR2_X1
