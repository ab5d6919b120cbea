* C-element of the Chisel Async Test tile, c_gate_ao: an AOI with its output fed back, built of kit cells
* Q = A B + Q (A + B). The tile gives no reset, so the output inverter is a sg13g2_nor2b_1, the smallest
* kit gate that inverts qn and clears Q while RESET_B is low. Kit cells in the port order of signoff extract.
.subckt C2_TILE_AO A B RESET_B Q VDD VSS
xor either A B VDD VSS sg13g2_or2_1
xaoi qn A B either Q VDD VSS sg13g2_a22oi_1
xout Q qn RESET_B VDD VSS sg13g2_nor2b_1
.ends
