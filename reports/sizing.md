<!-- reports/sizing.md: written by vumaj/sizing.py (make sizing-report) from the committed CELL.toml and CELL.front.csv; do not edit -->

# Sizing

Each cell is sized by `make size CELL=NAME`. The loop draws, extracts and scores every point of the family's grid at typ_1p20V_25C, with each input driven by a sg13g2_inv_1 from a 96.6 ps ramp and the output loaded by four sg13g2_inv_1 inputs. Its delay score is the slowest arc, or for an adder the ripple path of a 16-bit ripple adder (three instances chained CO to CI: the first CO, 14 times the middle one's CI to CO, and the third one's CI to S, on the slower edge of the carry). It keeps the candidates that no other beats in delay score, switching energy and area, runs signoff's DRC and LVS on those, and takes the one with the least product of the three, unless the family names other terms for its choice. A family that bounds the energy by its kit composite takes instead the front point with the least delay score among those whose energy is at most the composite's, from the same bench on its extracted kit cells. Each family states a budget of sites, and a grid point whose row needs more is recorded as infeasible and never drawn. A finger count (a symbol beginning nf_) gives the number of gates of each device that it sizes, and each width the width of one finger. The schematic delay is the same bench on the schematic, recorded and never scored. A plot of each front (energy against delay) is written to `build/size/CELL/front.svg`.

## C2R_X1

Grid of 48 candidates of the run, from `cells/c2/c2.py`:

| Symbol | Unit | Values |
|---|---|---|
| wn1 | um | 0.58 |
| wp1 | um | 0.84 |
| wn2 | um | 0.46, 0.55 |
| wp2 | um | 0.74, 0.9 |
| nf_out | fingers | 1, 2 |
| wn_r | um | 0.55, 0.75, 0.96 |
| wp_r | um | 0.6, 1.075 |

The run `make size CELL=C2R_X1` at commit d291b39 scored 48 candidates. Of the others, 0 could not be drawn, extracted or simulated, and 0 were dropped by DRC or LVS. The choice took the least product of delay score, energy and area. The front:

| Candidate | wn1 | wp1 | wn2 | wp2 | nf_out | wn_r | wp_r | Delay score (ps) | Schematic (ps) | Energy (fJ) | Area (um2) | DRC and LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| C2R_X1__c005 | 0.58 | 0.84 | 0.46 | 0.74 | 1 | 0.96 | 0.6 | 273.3 | 277.5 | 25.43 | 16.330 | clean |
| C2R_X1__c011 | 0.58 | 0.84 | 0.46 | 0.74 | 2 | 0.96 | 0.6 | 256.6 | 261.0 | 27.26 | 18.144 | clean |
| C2R_X1__c029 (chosen) | 0.58 | 0.84 | 0.55 | 0.74 | 1 | 0.96 | 0.6 | 262.9 | 267.9 | 25.59 | 16.330 | clean |
| C2R_X1__c035 | 0.58 | 0.84 | 0.55 | 0.74 | 2 | 0.96 | 0.6 | 251.2 | 255.9 | 27.57 | 18.144 | clean |

The chosen point lies on the edge of the grid (wn2 at its greatest grid value, wp2 at its least grid value, nf_out at its least grid value, wn_r at its greatest grid value, wp_r at its least grid value), so a wider grid might find a smaller product there, where the recipe can draw it.

Over the 48 scored candidates the extracted delay score is on average -6.4 ps from the schematic one (-8.7 to -4.0 ps).

## FA_X1

Grid of 48 candidates of the run, from `cells/fa/fa.py`:

| Symbol | Unit | Values |
|---|---|---|
| wn_c | um | 0.56, 0.61 |
| wp_c | um | 0.91, 0.99 |
| nf_c | fingers | 1 |
| wn_o | um | 0.64, 0.74 |
| wp_o | um | 0.99 |
| nf_o | fingers | 1, 2, 3 |
| wn_x | um | 0.3 |
| wp_x | um | 0.4 |
| wn_i | um | 0.3 |
| wp_i | um | 0.3 |
| wn_s | um | 0.4, 0.5 |
| wp_s | um | 0.6 |

The run `make size CELL=FA_X1` at commit 6dff3e2 scored 32 candidates. Of the others, 0 could not be drawn, extracted or simulated, 16 needed more than the budget of 24 sites and were never drawn (16 at 25 sites), and 0 were dropped by DRC or LVS. The choice took the least delay score among the front points whose energy is at most 38.59 fJ, the energy of the kit composite from the same bench on its extracted kit cells, as `make compare` gives it. A tie in delay goes to the lesser energy. The front:

| Candidate | wn_c | wp_c | nf_c | wn_o | wp_o | nf_o | wn_x | wp_x | wn_i | wp_i | wn_s | wp_s | Sites | Delay score (ps) | Schematic (ps) | Energy (fJ) | Area (um2) | DRC and LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| FA_X1__c001 | 0.56 | 0.91 | 1 | 0.64 | 0.99 | 1 | 0.3 | 0.4 | 0.3 | 0.3 | 0.4 | 0.6 | 24 | 2081.6 | 2045.5 | 31.77 | 43.546 | clean |
| FA_X1__c007 | 0.56 | 0.91 | 1 | 0.74 | 0.99 | 1 | 0.3 | 0.4 | 0.3 | 0.3 | 0.4 | 0.6 | 24 | 2017.4 | 2005.9 | 31.86 | 43.546 | clean |
| FA_X1__c013 | 0.56 | 0.99 | 1 | 0.64 | 0.99 | 1 | 0.3 | 0.4 | 0.3 | 0.3 | 0.4 | 0.6 | 24 | 2016.2 | 1983.4 | 31.91 | 43.546 | clean |
| FA_X1__c019 | 0.56 | 0.99 | 1 | 0.74 | 0.99 | 1 | 0.3 | 0.4 | 0.3 | 0.3 | 0.4 | 0.6 | 24 | 2000.9 | 2000.8 | 32.01 | 43.546 | clean |
| FA_X1__c043 | 0.61 | 0.99 | 1 | 0.74 | 0.99 | 1 | 0.3 | 0.4 | 0.3 | 0.3 | 0.4 | 0.6 | 24 | 1977.8 | 1981.1 | 32.13 | 43.546 | clean |
| FA_X1__c044 (chosen) | 0.61 | 0.99 | 1 | 0.74 | 0.99 | 1 | 0.3 | 0.4 | 0.3 | 0.3 | 0.5 | 0.6 | 24 | 1976.3 | 1988.4 | 32.43 | 43.546 | clean |

The chosen point lies on the edge of the grid (wn_c at its greatest grid value, wp_c at its greatest grid value, wn_o at its greatest grid value, nf_o at its least grid value, wn_s at its greatest grid value), so a wider grid might find a faster point under the bound there, where the recipe can draw it.

Over the 32 scored candidates the extracted delay score is on average +0.5 ps from the schematic one (-26.6 to +36.1 ps).

## MAJ3_X1

Grid of 54 candidates of the run, from `cells/maj3/maj3.py`:

| Symbol | Unit | Values |
|---|---|---|
| wn1 | um | 0.42, 0.52, 0.64 |
| wp1 | um | 0.88 |
| wn2 | um | 0.42, 0.56, 0.74 |
| wp2 | um | 0.64, 0.84, 1.12 |
| nf_out | fingers | 1, 2 |

The run `make size CELL=MAJ3_X1` at commit d291b39 scored 54 candidates. Of the others, 0 could not be drawn, extracted or simulated, and 0 were dropped by DRC or LVS. The choice took the least product of delay score, energy and area. The front:

| Candidate | wn1 | wp1 | wn2 | wp2 | nf_out | Delay score (ps) | Schematic (ps) | Energy (fJ) | Area (um2) | DRC and LVS |
|---|---|---|---|---|---|---|---|---|---|---|
| MAJ3_X1__c001 | 0.42 | 0.88 | 0.42 | 0.64 | 1 | 215.7 | 217.1 | 19.54 | 14.515 | clean |
| MAJ3_X1__c003 | 0.42 | 0.88 | 0.42 | 0.84 | 1 | 204.3 | 208.2 | 19.82 | 14.515 | clean |
| MAJ3_X1__c019 | 0.52 | 0.88 | 0.42 | 0.64 | 1 | 202.7 | 204.5 | 19.90 | 14.515 | clean |
| MAJ3_X1__c027 (chosen) | 0.52 | 0.88 | 0.56 | 0.84 | 1 | 193.7 | 198.8 | 20.44 | 14.515 | clean |
| MAJ3_X1__c035 | 0.52 | 0.88 | 0.74 | 1.12 | 1 | 189.8 | 197.7 | 21.19 | 14.515 | clean |

The chosen point lies on the edge of the grid (nf_out at its least grid value), so a wider grid might find a smaller product there, where the recipe can draw it.

Over the 54 scored candidates the extracted delay score is on average -5.6 ps from the schematic one (-10.7 to -1.1 ps).

## XOR2_X1

Grid of 48 candidates of the run, from `cells/xor2/xor2.py`:

| Symbol | Unit | Values |
|---|---|---|
| wn_nor | um | 0.54, 0.64 |
| wp_nor | um | 1 |
| wn_out | um | 0.54, 0.74, 0.84 |
| wp_out | um | 0.88, 1, 1.12, 1.24 |
| nf_out | fingers | 1, 2 |

The run `make size CELL=XOR2_X1` at commit d291b39 scored 48 candidates. Of the others, 0 could not be drawn, extracted or simulated, and 0 were dropped by DRC or LVS. The choice took the least product of delay score, energy and area. The front:

| Candidate | wn_nor | wp_nor | wn_out | wp_out | nf_out | Delay score (ps) | Schematic (ps) | Energy (fJ) | Area (um2) | DRC and LVS |
|---|---|---|---|---|---|---|---|---|---|---|
| XOR2_X1__c001 | 0.54 | 1.0 | 0.54 | 0.88 | 1 | 201.1 | 204.9 | 18.36 | 14.515 | clean |
| XOR2_X1__c003 | 0.54 | 1.0 | 0.54 | 1.0 | 1 | 191.8 | 196.3 | 18.63 | 14.515 | clean |
| XOR2_X1__c005 | 0.54 | 1.0 | 0.54 | 1.12 | 1 | 184.6 | 190.0 | 18.89 | 14.515 | clean |
| XOR2_X1__c007 (chosen) | 0.54 | 1.0 | 0.54 | 1.24 | 1 | 178.9 | 185.2 | 19.15 | 14.515 | clean |
| XOR2_X1__c025 | 0.64 | 1.0 | 0.54 | 0.88 | 1 | 197.0 | 200.9 | 18.51 | 14.515 | clean |
| XOR2_X1__c027 | 0.64 | 1.0 | 0.54 | 1.0 | 1 | 187.6 | 192.3 | 18.79 | 14.515 | clean |
| XOR2_X1__c029 | 0.64 | 1.0 | 0.54 | 1.12 | 1 | 180.3 | 185.8 | 19.05 | 14.515 | clean |

The chosen point lies on the edge of the grid (wn_nor at its least grid value, wn_out at its least grid value, wp_out at its greatest grid value, nf_out at its least grid value), so a wider grid might find a smaller product there, where the recipe can draw it.

Over the 48 scored candidates the extracted delay score is on average -2.9 ps from the schematic one (-10.2 to +7.2 ps).
