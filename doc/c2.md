# C2R_X1

C2R_X1 is the majority C-element with a reset, 14 transistors. A mirror majority gate drives q_b = !MAJ(A, B, Q), with Q fed back to the input that MAJ3 calls C, and an inverter drives Q from q_b, so Q is driven on every change. An NMOS on RESET_B joins the pull-down network to VSS and a PMOS on RESET_B pulls q_b up beside the pull-up network, so Q is held low while RESET_B is low.

## Device order

The pull-down is MAJ3's, and the pull-up is MAJ3's with both stacks reversed, Q and A next to VDD. In MAJ3's order the PMOS row, with the reset PMOS and the inverter, has four nodes of odd degree, so its diffusion needs a break, and the 0.51 um that a break adds takes the cell past 9 sites. Reversed, both rows run unbroken in 9 sites with one output finger.

The order costs speed on the falling arcs. On schematics with wn1 0.66, wp1 0.84, wn2 0.55, wp2 0.90, wn_r 0.55 and wp_r 0.60 um, an inv_1 driver and four inv_1 loads at typ_1p20V_25C, the slowest arc was 287.5 ps (A fall to Q fall) against 249.4 ps in MAJ3's order, while the rising arcs were faster. Those two figures were written down with the first C2R_X1 commit (b131361). The schematic in MAJ3's order and the command that scored both were not kept, so no run in the repository reproduces them.

## Width

8 sites do not fit. Each row carries seven gates with only one uncontacted node between them, so its diffusion is at least 3.67 um long, and 0.105 um more at each side for Act.b against a neighbour makes 3.88 um, more than the 3.84 um of 8 sites. Both lengths are counted from the rule values, not taken from a run.
