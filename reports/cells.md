<!-- reports/cells.md: written by vumaj/compare.py (make compare); do not edit -->

# Cells against the kit

Each vumaj cell is set beside its nearest kit cell or a composite of kit cells. Both are extracted with `signoff extract` and simulated at typ_1p20V_25C at the scoring point: each input driven by a sg13g2_inv_1 whose input sees a 96.6 ps ramp, each output loaded by four sg13g2_inv_1 inputs. Delay is the slowest arc from a driver's input to an output, energy the mean over every arc and both edges of the charge that the cell and its drivers draw from VDD, input capacitance the charge through each pin over a full swing, and leakage the mean over the input states of the static power from VDD. A composite is a netlist of extracted kit cells with no wire between them, which favours it. The carry stage of an adder is the middle one's CI to CO delay in three instances chained CO to CI, the slowest over both edges and every state that propagates the carry. Its ripple path is that of a 16-bit ripple adder: the first CO through the driver, 14 carry stages and the third instance's CI to S, its CI driven by the second CO. Each term is the slowest over the states of its own bit, and the path takes the slower edge of the rippling carry. The carry stage and the ripple path are also given at slow_1p08V_125C; every other figure is at typ_1p20V_25C.

The ripple path is run again on the same extracted netlists with every wiring capacitor removed. Devices and their junction areas stay as extracted, and so do the driver and load inverters. The difference between the two runs is the cost of the layout's wiring, given in ps and in % of the path without wiring. A schematic would be no basis for it, because the kit's device models add their own parasitic estimate to a schematic. The wiring on CI, the carry node and CO is the sum of the extracted capacitors with one end on that net in one bit, to a rail or to another net. In a composite the sum runs through every kit cell on the net, so it holds only the wiring inside the kit cells.

Made by `make compare` at commit eaa0ad0.

| Cell | Sites | Area (um2) | Slowest arc (ps) | Energy (fJ) | Input capacitance (fF) | Leakage (pW) |
|---|---|---|---|---|---|---|
| FA_X1 | 24 | 43.546 | 465.5 (B fall to S fall) | 32.43 | A 8.22, B 8.59, CI 7.11 | 264.8 |
| FA_X1, carry stage | | | 111.4 (CI to CO); ripple path of 16 bits 1976.3 = 189.6 + 14 x 111.4 + 226.6 (carry fall) | | | |
| FA_X1, at slow_1p08V_125C | | | 178.3 (CI to CO); ripple path of 16 bits 3141.4 = 280.5 + 14 x 177.8 + 371.8 (carry fall) | | | |
| FA_X1, ripple path without wiring | | | 81.8 (CI to CO); ripple path of 16 bits 1431.7 = 146.2 + 14 x 81.8 + 140.7 (carry fall); wiring cost 544.7 ps, 38.0 % | | | |
| FA_X1, ripple path without wiring at slow_1p08V_125C | | | 129.4 (CI to CO); ripple path of 16 bits 2240.7 = 212.2 + 14 x 129.4 + 216.8 (carry fall); wiring cost 900.7 ps, 40.2 % | | | |
| FA_X1, wiring on CI, carry node (co_b), CO (fF) | | | | | CI 3.17, co_b 1.19, CO 0.42 | |
| kit: sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_nand2_1 + sg13g2_o21ai_1 + sg13g2_nand2_1 | 29 | 52.618 | 329.3 (B rise to S rise) | 38.59 | A 10.46, B 10.19, CI 7.89 | 505.6 |
| kit: sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_nand2_1 + sg13g2_o21ai_1 + sg13g2_nand2_1, carry stage | | | 119.7 (CI to CO); ripple path of 16 bits 2029.0 = 225.8 + 14 x 119.7 + 127.7 (carry fall) | | | |
| kit: sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_nand2_1 + sg13g2_o21ai_1 + sg13g2_nand2_1, at slow_1p08V_125C | | | 192.4 (CI to CO); ripple path of 16 bits 3233.8 = 334.6 + 14 x 192.4 + 205.5 (carry fall) | | | |
| kit: sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_nand2_1 + sg13g2_o21ai_1 + sg13g2_nand2_1, ripple path without wiring | | | 96.6 (CI to CO); ripple path of 16 bits 1647.3 = 194.4 + 14 x 96.6 + 100.2 (carry fall); wiring cost 381.8 ps, 23.2 % | | | |
| kit: sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_nand2_1 + sg13g2_o21ai_1 + sg13g2_nand2_1, ripple path without wiring at slow_1p08V_125C | | | 154.5 (CI to CO); ripple path of 16 bits 2606.6 = 284.2 + 14 x 154.5 + 159.9 (carry fall); wiring cost 627.3 ps, 24.1 % | | | |
| kit: sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_nand2_1 + sg13g2_o21ai_1 + sg13g2_nand2_1, wiring on CI, carry node (abc_b), CO (fF) | | | | | CI 1.30, abc_b 1.10, CO 0.80 | |
| MAJ3_X1 | 8 | 14.515 | 193.7 (B rise to Y rise) | 20.44 | A 4.86, B 4.71, C 3.02 | 120.4 |
| kit: sg13g2_nand2_1 + sg13g2_o21ai_1 + sg13g2_nand2_1 | 13 | 23.587 | 220.7 (A fall to Y fall) | 22.27 | A 5.73, B 5.91, C 3.64 | 220.7 |
| XOR2_X1 | 8 | 14.515 | 178.9 (A rise to Y rise) | 19.15 | A 4.72, B 4.83 | 130.3 |
| kit: sg13g2_xor2_1 | 8 | 14.515 | 187.7 (B rise to Y rise) | 19.51 | A 4.88, B 4.58 | 132.4 |

- FA_X1 against its kit composite: 41.4 % more delay, 16.0 % less energy, 17.2 % less area, 47.6 % less leakage, 6.9 % less carry-stage delay, 2.6 % less ripple-path delay, 2.9 % less ripple-path delay at slow_1p08V_125C, 13.1 % less ripple-path delay without wiring, 42.7 % more wiring cost on the ripple path.
- MAJ3_X1 against its kit composite: 12.3 % less delay, 8.2 % less energy, 38.5 % less area, 45.4 % less leakage.
- XOR2_X1 against its kit cell: 4.7 % less delay, 1.8 % less energy, equal area, 1.6 % less leakage.

## C-elements

Each C-element is set beside the three C-elements of the Chisel Async Test tile (section C Elements), each built of extracted kit cells from a netlist in `tests/cases/tiles/` with the reset gate that its first lines name. The delay of A or B to Q is taken with the other input already at the new level; RESET_B to Q falls from every state that holds Q high and rises on release with A and B high.

| Cell | Sites | A to Q (ps) | B to Q (ps) | RESET_B to Q, rise and fall (ps) | Energy (fJ) | Input capacitance (fF) | Leakage (pW) |
|---|---|---|---|---|---|---|---|
| C2R_X1 | 9 | 262.9 | 253.1 | 226.2, 218.4 | 25.59 | A 4.90, B 4.91, RESET_B 2.95 | 123.4 |
| C2_TILE_AO | 16 | 266.4 | 257.5 | 183.6, 127.8 | 31.22 | A 6.05, B 4.77, RESET_B 2.65 | 309.3 |
| C2_TILE_MUX | 25 | 348.3 | 343.7 | 155.2, 135.4 | 46.89 | A 4.56, B 4.56, RESET_B 2.65 | 531.0 |
| C2_TILE_NOR | 18 | 272.1 | 273.7 | 187.3, 141.2 | 31.91 | A 5.41, B 5.27, RESET_B 3.64 | 328.0 |

- C2R_X1 against C2_TILE_AO: 1.3 % less delay, 23.2 % more RESET_B to Q delay, 18.0 % less energy, 43.7 % less area, 60.1 % less leakage.
- C2R_X1 against C2_TILE_MUX: 24.5 % less delay, 45.8 % more RESET_B to Q delay, 45.4 % less energy, 64.0 % less area, 76.8 % less leakage.
- C2R_X1 against C2_TILE_NOR: 3.9 % less delay, 20.8 % more RESET_B to Q delay, 19.8 % less energy, 50.0 % less area, 62.4 % less leakage.
