* C-element of the Chisel Async Test tile, c_gate_mux: a 2:1 mux with its output fed back, built of kit cells
* Q selects the next value: A B while Q is low and A + B while Q is high. The tile gives no reset, so a
* sg13g2_and2_1, the smallest kit gate that clears Q while RESET_B is low, follows the mux. Kit cells in
* the port order of signoff extract.
.subckt C2_TILE_MUX A B RESET_B Q VDD VSS
xboth both A B VDD VSS sg13g2_and2_1
xeither either A B VDD VSS sg13g2_or2_1
xmux next both either Q VDD VSS sg13g2_mux2_1
xclear Q next RESET_B VDD VSS sg13g2_and2_1
.ends
