<!-- reports/sizing.md: written by vumaj/sizing.py (make sizing-report) from the committed CELL.toml and CELL.front.csv; do not edit -->

# Sizing

Each cell is sized by `make size CELL=NAME`. The loop draws, extracts and scores every point of the family's grid at typ_1p20V_25C, with each input driven by a sg13g2_inv_1 from a 96.6 ps ramp and the output loaded by four sg13g2_inv_1 inputs. Its delay score is the slowest arc, or for an adder the ripple path of a 16-bit ripple adder (three instances chained CO to CI: the first CO, 14 times the middle one's CI to CO, and the third one's CI to S, on the slower edge of the carry). It keeps the candidates that no other beats in delay score, switching energy and area, runs signoff's DRC and LVS on those, and takes the one with the least product of the three. The schematic delay is the same bench on the schematic, recorded and never scored. A plot of each front (energy against delay) is written to `build/size/CELL/front.svg`.

## C2R_X1

Grid of 54 candidates from `cells/c2/c2.py`, sizes in um:

| Symbol | Values |
|---|---|
| wn1 | 0.58, 0.66, 0.74 |
| wp1 | 0.64, 0.74, 0.84 |
| wn2 | 0.46, 0.55 |
| wp2 | 0.74, 0.9, 1.06 |
| wn_r | 0.55 |
| wp_r | 0.6 |

The run `make size CELL=C2R_X1` at commit 12e1a21 scored 54 candidates. Of the others, 0 could not be drawn, extracted or simulated, and 0 were dropped by DRC or LVS. The front:

| Candidate | wn1 | wp1 | wn2 | wp2 | wn_r | wp_r | Delay score (ps) | Schematic (ps) | Energy (fJ) | Area (um2) | DRC and LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| C2R_X1__c001 | 0.58 | 0.64 | 0.46 | 0.74 | 0.55 | 0.6 | 298.5 | 295.6 | 24.41 | 16.330 | clean |
| C2R_X1__c004 | 0.58 | 0.64 | 0.55 | 0.74 | 0.55 | 0.6 | 288.2 | 286.6 | 24.57 | 16.330 | clean |
| C2R_X1__c007 | 0.58 | 0.74 | 0.46 | 0.74 | 0.55 | 0.6 | 284.3 | 285.3 | 24.94 | 16.330 | clean |
| C2R_X1__c010 | 0.58 | 0.74 | 0.55 | 0.74 | 0.55 | 0.6 | 274.0 | 276.0 | 25.10 | 16.330 | clean |
| C2R_X1__c013 | 0.58 | 0.84 | 0.46 | 0.74 | 0.55 | 0.6 | 273.8 | 278.0 | 25.44 | 16.330 | clean |
| C2R_X1__c016 (chosen) | 0.58 | 0.84 | 0.55 | 0.74 | 0.55 | 0.6 | 263.4 | 268.5 | 25.59 | 16.330 | clean |

The chosen point lies on the edge of the grid (wn1 at its least grid value, wp1 at its greatest grid value, wn2 at its greatest grid value, wp2 at its least grid value), so a wider grid might find a smaller product there, where the recipe can draw it.

Over the 54 scored candidates the extracted delay score is on average -5.7 ps from the schematic one (-12.9 to +2.9 ps).

## FA_X1

Grid of 64 candidates from `cells/fa/fa.py`, sizes in um:

| Symbol | Values |
|---|---|
| wn_c | 0.56, 0.61 |
| wp_c | 0.91, 0.99 |
| wn_s | 0.3, 0.45 |
| wp_s | 0.4, 0.65 |
| wn_o | 0.74, 0.96 |
| wp_o | 0.8, 0.99 |

The run `make size CELL=FA_X1` at commit 12e1a21 scored 64 candidates. Of the others, 0 could not be drawn, extracted or simulated, and 0 were dropped by DRC or LVS. The front:

| Candidate | wn_c | wp_c | wn_s | wp_s | wn_o | wp_o | Delay score (ps) | Schematic (ps) | Energy (fJ) | Area (um2) | DRC and LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| FA_X1__c001 | 0.56 | 0.91 | 0.3 | 0.4 | 0.74 | 0.8 | 2566.7 | 2212.6 | 31.31 | 30.845 | clean |
| FA_X1__c018 (chosen) | 0.56 | 0.99 | 0.3 | 0.4 | 0.74 | 0.99 | 2469.2 | 2201.5 | 31.82 | 30.845 | clean |
| FA_X1__c033 | 0.61 | 0.91 | 0.3 | 0.4 | 0.74 | 0.8 | 2512.6 | 2200.1 | 31.43 | 30.845 | clean |
| FA_X1__c036 | 0.61 | 0.91 | 0.3 | 0.4 | 0.96 | 0.99 | 2457.6 | 2231.7 | 32.44 | 30.845 | clean |
| FA_X1__c049 | 0.61 | 0.99 | 0.3 | 0.4 | 0.74 | 0.8 | 2493.2 | 2183.0 | 31.56 | 30.845 | clean |
| FA_X1__c050 | 0.61 | 0.99 | 0.3 | 0.4 | 0.74 | 0.99 | 2459.8 | 2205.1 | 31.95 | 30.845 | clean |
| FA_X1__c052 | 0.61 | 0.99 | 0.3 | 0.4 | 0.96 | 0.99 | 2419.9 | 2193.7 | 32.57 | 30.845 | clean |

The chosen point lies on the edge of the grid (wn_c at its least grid value, wp_c at its greatest grid value, wn_s at its least grid value, wp_s at its least grid value, wn_o at its least grid value, wp_o at its greatest grid value), so a wider grid might find a smaller product there, where the recipe can draw it.

Over the 64 scored candidates the extracted delay score is on average +240.1 ps from the schematic one (+143.6 to +354.1 ps).

## MAJ3_X1

Grid of 54 candidates from `cells/maj3/maj3.py`, sizes in um:

| Symbol | Values |
|---|---|
| wn1 | 0.42, 0.52, 0.64 |
| wp1 | 0.74, 0.88 |
| wn2 | 0.42, 0.56, 0.74 |
| wp2 | 0.64, 0.84, 1.12 |

The run `make size CELL=MAJ3_X1` at commit 12e1a21 scored 54 candidates. Of the others, 0 could not be drawn, extracted or simulated, and 0 were dropped by DRC or LVS. The front:

| Candidate | wn1 | wp1 | wn2 | wp2 | Delay score (ps) | Schematic (ps) | Energy (fJ) | Area (um2) | DRC and LVS |
|---|---|---|---|---|---|---|---|---|---|
| MAJ3_X1__c001 | 0.42 | 0.74 | 0.42 | 0.64 | 209.7 | 206.6 | 19.19 | 14.515 | clean |
| MAJ3_X1__c005 | 0.42 | 0.74 | 0.56 | 0.84 | 201.3 | 202.1 | 19.72 | 14.515 | clean |
| MAJ3_X1__c026 | 0.52 | 0.74 | 0.74 | 0.84 | 196.8 | 200.3 | 20.42 | 14.515 | clean |
| MAJ3_X1__c032 (chosen) | 0.52 | 0.88 | 0.56 | 0.84 | 193.7 | 198.8 | 20.44 | 14.515 | clean |
| MAJ3_X1__c036 | 0.52 | 0.88 | 0.74 | 1.12 | 189.8 | 197.7 | 21.19 | 14.515 | clean |

The chosen point lies on the edge of the grid (wp1 at its greatest grid value), so a wider grid might find a smaller product there, where the recipe can draw it.

Over the 54 scored candidates the extracted delay score is on average -3.8 ps from the schematic one (-10.0 to +3.1 ps).

## XOR2_X1

Grid of 64 candidates from `cells/xor2/xor2.py`, sizes in um:

| Symbol | Values |
|---|---|
| wn_nor | 0.54, 0.64 |
| wp_nor | 0.88, 1 |
| wn_out | 0.34, 0.54, 0.74, 0.84 |
| wp_out | 0.88, 1, 1.12, 1.24 |

The run `make size CELL=XOR2_X1` at commit 12e1a21 scored 64 candidates. Of the others, 0 could not be drawn, extracted or simulated, and 0 were dropped by DRC or LVS. The front:

| Candidate | wn_nor | wp_nor | wn_out | wp_out | Delay score (ps) | Schematic (ps) | Energy (fJ) | Area (um2) | DRC and LVS |
|---|---|---|---|---|---|---|---|---|---|
| XOR2_X1__c001 | 0.54 | 0.88 | 0.34 | 0.88 | 202.3 | 210.7 | 17.62 | 14.515 | clean |
| XOR2_X1__c005 | 0.54 | 0.88 | 0.54 | 0.88 | 199.3 | 202.0 | 18.22 | 14.515 | clean |
| XOR2_X1__c006 | 0.54 | 0.88 | 0.54 | 1.0 | 189.9 | 193.4 | 18.50 | 14.515 | clean |
| XOR2_X1__c007 | 0.54 | 0.88 | 0.54 | 1.12 | 182.7 | 187.1 | 18.76 | 14.515 | clean |
| XOR2_X1__c024 (chosen) | 0.54 | 1.0 | 0.54 | 1.24 | 178.9 | 185.2 | 19.15 | 14.515 | clean |
| XOR2_X1__c037 | 0.64 | 0.88 | 0.54 | 0.88 | 195.3 | 198.3 | 18.38 | 14.515 | clean |
| XOR2_X1__c038 | 0.64 | 0.88 | 0.54 | 1.0 | 185.9 | 189.7 | 18.66 | 14.515 | clean |
| XOR2_X1__c055 | 0.64 | 1.0 | 0.54 | 1.12 | 180.3 | 185.8 | 19.05 | 14.515 | clean |

The chosen point lies on the edge of the grid (wn_nor at its least grid value, wp_nor at its greatest grid value, wp_out at its greatest grid value), so a wider grid might find a smaller product there, where the recipe can draw it.

Over the 64 scored candidates the extracted delay score is on average -8.1 ps from the schematic one (-14.9 to -2.7 ps).
