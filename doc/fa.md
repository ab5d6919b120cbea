# FA_X1

FA_X1 is the 28-transistor mirror adder. A mirror majority gate drives co_b = !MAJ(A, B, CI), the sum gate drives s_b = !(A B CI + co_b (A + B + CI)), and an inverter on each gives CO and S. Every node swings rail to rail, and the carry input sits next to co_b in the carry stage, so a rippled carry passes one complex gate and one inverter. The smaller adders (the 20-transistor transmission-gate adder and the 10- to 16-transistor pass-transistor adders) were not drawn, because they carry the ripple through transmission gates or lose a threshold on some nodes.

## Layout

One diffusion row holds all devices in two strips: the CO inverter and the carry stage, then the sum stage and the S inverter. The inputs run on three Metal1 tracks between the NMOS and the PMOS, co_b runs on a fourth, and the nodes that the row visits twice are strapped over the diffusion. To fit, the middle gate of the three-high sum stack takes its contact two tracks above that of the CI gate beside it, and the CI gate steps aside around it. The outputs cross the row on risers at its ends, so co_b and s_b turn into their inverter gates right beside them. Every output metal stands `kdb.PIN_SIDE` from the cell sides, and the row is centred in the cell.

## Fingers

nf_c fingers the A, B and CI devices of the carry stage, and nf_o the CO inverter. The carry fingers alternate around shared carry and VSS contacts, with a co_b contact at each end. The strap track under the inputs carries co_b from the first one to the CO inverter, and carry_n between them, so the second co_b contact reaches the co_b track through a poly jumper beside the sum stage. No third co_b contact can be wired this way, so nf_c stops at 2. Extra CO inverter fingers alternate around VSS and CO contacts, each CO contact crossing the row in its own column up to the CO pin, and co_b turns into the last finger.

The cell takes 17 sites at nf_c = nf_o = 1, 20 sites at nf_c = 2 and 18 sites at nf_o = 2. Both at 2 would need 21 sites, more than the 20 that the recipe allows (`MOST_SITES`), and counted from the contact pitches alone, with no routing, that row cannot be shorter than 9.665 um. The loop stops on any grid point whose finger count the recipe cannot draw, and the grid is Cartesian, so a grid that holds nf_c = 2 cannot hold nf_o = 2 as well. The grid keeps nf_o at 1, and no sizing run has scored two CO inverter fingers.

## Circuits scored

Two circuits were drawn and scored on the ripple path at typ_1p20V_25C, extracted. The mirror adder is kept, because the other does not fit the 20 sites that the recipe allows.

| Circuit | Run | Sites | Ripple path |
|---|---|---|---|
| mirror adder, fingered carry stage | `make size CELL=FA_X1` at a714789 | 17 to 20 | 2281.8 ps at the fastest point of the grid (FA_X1__c021, nf_c 2, 20 sites), 2485.7 ps at the chosen one (FA_X1__c025, nf_c 1) |
| carry gate driving only the CO inverter, S = (A ^ B) ^ CI from two NOR2 + AOI21 | `python -m vumaj.sizing FA_X1 --grid GRID --out build/fa_sum_from_p` at d08c103 | 24 | 2000.9 ps |

The second run scored four points (wn_c 0.56, wp_c 0.99, nf_c 1, wn_o 0.74, wp_o 0.99, wn_x 0.30, wp_x 0.40, wn_i 0.30, wp_i 0.30, wp_s 0.60, nf_o 1 and 2, wn_s 0.40 and 0.50), and its best point had nf_o 1 and wn_s 0.40. Its grid file was not committed. That circuit beats the composite (2029.0 ps, `make compare` at 18fa21e), but its PMOS row breaks at least three times between its NOR2 and AOI21 nodes and needs about 9.61 um before any routing, counted from the contact pitches, and its carry stage takes one finger only, because a second co_b contact in the NMOS cannot be strapped past the carry_n strap.
