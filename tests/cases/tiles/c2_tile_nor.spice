* C-element of the Chisel Async Test tile, c_gate_sr_nor_latch: an SR latch of NOR gates, built of kit cells
* S = A B sets and R = !(A + B) resets the latch. The tile gives no reset, so R comes from a sg13g2_o21ai_1,
* R = !((A + B) RESET_B), the smallest kit gate that both makes R and clears Q while RESET_B is low.
* Kit cells in the port order of signoff extract.
.subckt C2_TILE_NOR A B RESET_B Q VDD VSS
xset set A B VDD VSS sg13g2_and2_1
xclear clear A B RESET_B VDD VSS sg13g2_o21ai_1
xq Q clear qn VDD VSS sg13g2_nor2_1
xqn qn set Q VDD VSS sg13g2_nor2_1
.ends
