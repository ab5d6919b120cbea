# FA_X1

FA_X1 takes the carry and the sum apart, 32 transistors. A mirror carry gate drives co_b = !MAJ(A, B, CI), and co_b drives the CO inverter alone. The sum comes from two XOR2 of the XOR2_X1 kind, each a NOR2 into an AOI21: p = A ^ B, then S = p ^ CI straight from the second AOI21, with the CI device next to S in its NMOS stack. A rippled carry passes one complex gate and one inverter to CO, and two stages to S.

| Node | Driven by | Loads |
|---|---|---|
| co_b | carry gate | CO inverter |
| CO | CO inverter | the next bit's CI |
| CI | the previous bit's CO | carry gate, NOR2 and AOI21 of the S stage |
| p | AOI21 of the p stage | NOR2 and AOI21 of the S stage |

## Layout

One diffusion row holds, from the left, the CO inverter, the carry stage, the p stage and the S stage. B, A and CI run on three Metal1 tracks between the NMOS and the PMOS, and CI runs through to the S stage. The other nets that join the NMOS to the PMOS run on a strap over the NMOS and on a track under the PMOS. co_b meets on a riser left of the input tracks and enters the inverter gate on a poly arm. nor, p and nor2 meet in a gate column that they drive, with one contact below CI and one above, so no Metal1 crosses CI. CO leaves at the left end of the row and S at the right end.

The PMOS breaks four times (after the carry stage, inside each XOR2 and between them), because the NOR2 and AOI21 nodes cannot share diffusion. The row takes 23.75 sites of contact pitches and rule spaces, so the cell takes 24 sites at one and two CO inverter fingers, the budget of the family (`SITE_BUDGET`). Three fingers need 25 sites. The sizing loop records such a point as over the budget and never draws it.

CI crosses the p stage because the row has no other order in which no Metal1 crosses another net. A, B and p join the p stage to the rest, CI joins the carry stage to the S stage, and CO and S each need a Metal1 column from the NMOS to the PMOS, which no input track can cross. With the S stage next to the carry stage, its S column would cut the A and B tracks on their way to the p stage, and every track level across the S stage is taken by its own nets. With the p stage first, the CO column would cut them. Placed as drawn, CI spans the carry stage, the p stage and half the S stage.

## Wiring on the carry path

`make compare` at eaa0ad0 gives the ripple path of the chosen sizes as 1976.3 ps extracted and 1431.7 ps with every wiring capacitor removed, against 2029.0 ps and 1647.3 ps for the composite. The devices of FA_X1 are faster, and its wiring costs 544.7 ps (38.0 %) against the composite's 381.8 ps (23.2 %).

| Net | FA_X1 | Composite |
|---|---|---|
| CI | 3.17 fF | 1.30 fF |
| carry node (co_b, abc_b) | 1.19 fF | 1.10 fF |
| CO | 0.42 fF | 0.80 fF |

CI carries most of it, because it runs on its track over the p stage to the CI gates of the S stage, beside the A track and the nor and p nodes. co_b runs from its contacts past the series pair of the carry gate to its riser and into the inverter gate, and it cannot be shorter while A and B reach the series pair on their tracks. CI is where a faster layout would start. In this row a shorter CI takes Metal2 over the p stage, which would block the router's vertical Metal2 tracks across the cell, or a sum circuit that loads CI less, and neither is drawn.

## Fingers

nf_o fingers the CO inverter. The carry stage takes one finger only. A second finger puts co_b at both ends of the carry strip, and the two ends would have to be joined over the whole strip on the one strap over the NMOS, which already carries carry_n. `sites()` refuses nf_c other than 1 as a count that can never be wired, and that stops the sizing loop before it writes anything.

## Circuits scored

Three circuits were drawn and scored on the ripple path at typ_1p20V_25C, extracted. The ripple path of the kit composite is 2029.0 ps in the same bench (`make compare` at 18fa21e).

| Circuit | Run | Sites | Ripple path |
|---|---|---|---|
| mirror adder, co_b into the sum gate, fingered carry stage | `make size CELL=FA_X1` at 2105b38 | 17 to 20 | 2281.8 ps at the fastest point of its grid (two carry fingers, 20 sites), 2485.7 ps at the point chosen then (one finger) |
| carry gate driving only the CO inverter, S = (A ^ B) ^ CI, four points | `python -m vumaj.sizing FA_X1 --grid GRID --out build/fa_sum_from_p` at d08c103 | 24 | 2000.9 ps at wn_c 0.56, wp_c 0.99, wn_o 0.74, wp_o 0.99, nf_o 1, wn_s 0.40, wp_s 0.60 um |
| the same circuit on the grid of `cells/fa/fa.py`, 32 points drawn | `make size CELL=FA_X1` at 6dff3e2 | 24 | 1976.3 ps at the chosen point FA_X1__c044 (wn_c 0.61, wp_c 0.99, wn_o 0.74, wp_o 0.99, nf_o 1, wn_s 0.50, wp_s 0.60 um), 1976.3 to 2111.4 ps with one CO inverter finger and 2066.0 to 2212.2 ps with two |

The grid file of the d08c103 run was not committed. The mirror adder lost because co_b carried the sum gate and ran across the whole row to it (3.19 fF of wiring on co_b and 2.64 fF on CI, `python -m vumaj.compare FA_X1` at a34558b), and its last CI to S passed three stages.
