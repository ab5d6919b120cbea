<!-- reports/cells.md: written by vumaj/compare.py (make compare); do not edit -->

# Cells against the kit

Each vumaj cell is set beside its nearest kit cell or a composite of kit cells. Both are extracted with `signoff extract` and simulated at typ_1p20V_25C at the scoring point: each input driven by a sg13g2_inv_1 whose input sees a 96.6 ps ramp, each output loaded by four sg13g2_inv_1 inputs. Delay is the slowest arc from a driver's input to an output, energy the mean over every arc and both edges of the charge that the cell and its drivers draw from VDD, input capacitance the charge through each pin over a full swing, and leakage the mean over the input states of the static power from VDD. A composite is a netlist of extracted kit cells with no wire between them, which favours it. The carry stage of an adder is the middle one's CI to CO delay in three instances chained CO to CI, the slowest over both edges and every state that propagates the carry. Its ripple path is that of a 16-bit ripple adder: the first CO through the driver, 14 carry stages and the third instance's CI to S, its CI driven by the second CO. Each term is the slowest over the states of its own bit, and the path takes the slower edge of the rippling carry. The carry stage and the ripple path are also given at slow_1p08V_125C; every other figure is at typ_1p20V_25C.

Made by `make compare` at commit 18fa21e.

| Cell | Sites | Area (um2) | Slowest arc (ps) | Energy (fJ) | Input capacitance (fF) | Leakage (pW) |
|---|---|---|---|---|---|---|
| FA_X1 | 17 | 30.845 | 368.6 (A rise to S fall) | 32.10 | A 8.80, B 8.46, CI 5.96 | 242.6 |
| FA_X1, carry stage | | | 141.3 (CI to CO); ripple path of 16 bits 2485.7 = 225.5 + 14 x 141.3 + 281.6 (carry rise) | | | |
| FA_X1, at slow_1p08V_125C | | | 230.7 (CI to CO); ripple path of 16 bits 4026.0 = 342.9 + 14 x 230.7 + 454.0 (carry rise) | | | |
| kit: sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_nand2_1 + sg13g2_o21ai_1 + sg13g2_nand2_1 | 29 | 52.618 | 329.3 (B rise to S rise) | 38.59 | A 10.46, B 10.19, CI 7.89 | 505.6 |
| kit: sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_nand2_1 + sg13g2_o21ai_1 + sg13g2_nand2_1, carry stage | | | 119.7 (CI to CO); ripple path of 16 bits 2029.0 = 225.8 + 14 x 119.7 + 127.7 (carry fall) | | | |
| kit: sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_nand2_1 + sg13g2_o21ai_1 + sg13g2_nand2_1, at slow_1p08V_125C | | | 192.4 (CI to CO); ripple path of 16 bits 3233.8 = 334.6 + 14 x 192.4 + 205.5 (carry fall) | | | |
| MAJ3_X1 | 8 | 14.515 | 193.7 (B rise to Y rise) | 20.44 | A 4.86, B 4.71, C 3.02 | 120.4 |
| kit: sg13g2_nand2_1 + sg13g2_o21ai_1 + sg13g2_nand2_1 | 13 | 23.587 | 220.7 (A fall to Y fall) | 22.27 | A 5.73, B 5.91, C 3.64 | 220.7 |
| XOR2_X1 | 8 | 14.515 | 178.9 (A rise to Y rise) | 19.15 | A 4.72, B 4.83 | 130.3 |
| kit: sg13g2_xor2_1 | 8 | 14.515 | 187.7 (B rise to Y rise) | 19.51 | A 4.88, B 4.58 | 132.4 |

- FA_X1 against its kit composite: 11.9 % more delay, 16.8 % less energy, 41.4 % less area, 52.0 % less leakage, 18.1 % more carry-stage delay, 22.5 % more ripple-path delay, 24.5 % more ripple-path delay at slow_1p08V_125C.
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
