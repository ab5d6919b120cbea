# vumaj

vumaj is a standard-cell library for IHP SG13G2 that adds the cells a self-timed datapath needs and the kit does not ship: XOR-class gates, majority, full and half adders, and Muller C-elements. Every cell sits on the kit's 3.78 um CoreSite rows and abuts the cells of sg13g2_stdcell. The layout of each cell is generated from a recipe in Python, and the schematic is written from a separate transistor topology, so LVS compares two independent descriptions.

The row template (site, rails, well edges, implants, well ties, routing tracks) is measured from the kit's own cells, not assumed, and is kept in `template/sg13g2.json`. Cell layouts are drawn with klayout.db on that template. Signal pins lie on Metal1 along the row and are at least 0.42 um plus a Via1 landing long, so the router reaches each one from a Metal2 track wherever the cell is placed.

## Cells

| Cell | Function | Width | State |
|---|---|---|---|
| XOR2_X1 | Y = A ^ B | 8 sites (3.84 um, 14.515 um2) | sized by the loop, characterised at typ_1p20V_25C and slow_1p08V_125C, routed in the showcase block |
| MAJ3_X1 | Y = AB + AC + BC | 8 sites (3.84 um, 14.515 um2) | sized by the loop, characterised at both corners, routed in the showcase block |
| FA_X1 | S = A ^ B ^ CI, CO = MAJ(A, B, CI) | 24 sites (11.52 um, 43.546 um2) | sized by the loop on the ripple path, characterised at both corners, routed in the showcase block |
| C2R_X1 | C-element, Q cleared while RESET_B is low | 9 sites (4.32 um, 16.330 um2) | sized by the loop, characterised at both corners with a statetable, routed in the showcase block |

`.ci/run` on a clean clone of eb341fc with an empty HOME ran `signoff run signoff/vumaj.toml` on XOR2_X1, MAJ3_X1, FA_X1 and C2R_X1 and ended `SIGNOFF PASS vumaj: 13 passed; not applicable: spec, goals`, with 591 project tests passed, in 23 min 53 s on eight cores. Its `faults` check caught all three planted faults. The second and third releases (XNOR2_X1, XOR2_X2, MAJ3_X2, HA_X1, C2_X1, XOR3_X1, then the 4:2 compressor, X4 drives and asymmetric C-elements) are listed in `signoff/pending` until they are drawn.

### Against the kit

Each input is driven by a sg13g2_inv_1 whose input sees a 96.6 ps ramp (20 to 80 %), and each output is loaded by four sg13g2_inv_1 inputs. Delay runs from the driver's input to the cell's output, energy is the mean over every arc and both edges of the charge that the cell and its drivers draw from VDD, and input capacitance is the charge through each pin over a full swing. Every cell is extracted with `signoff extract` and simulated at typ_1p20V_25C. A kit composite is a netlist of extracted kit cells with no wire between them, which favours it.

| Cell | Sites | Slowest arc | Energy | Input capacitance |
|---|---|---|---|---|
| XOR2_X1 | 8 | 178.9 ps (A rise to Y rise) | 19.15 fJ | A 4.72 fF, B 4.83 fF |
| sg13g2_xor2_1 | 8 | 187.7 ps (B rise to X rise) | 19.51 fJ | A 4.88 fF, B 4.58 fF |
| MAJ3_X1 | 8 | 193.7 ps (B rise to Y rise) | 20.44 fJ | A 4.86 fF, B 4.71 fF, C 3.02 fF |
| kit composite (2 sg13g2_nand2_1, sg13g2_o21ai_1) | 13 | 220.7 ps (A fall to Y fall) | 22.27 fJ | A 5.73 fF, B 5.91 fF, C 3.64 fF |
| FA_X1 | 24 | 465.5 ps (B fall to S fall) | 32.43 fJ | A 8.22 fF, B 8.59 fF, CI 7.11 fF |
| kit composite (2 sg13g2_xor2_1 and the MAJ3 composite) | 29 | 329.3 ps (B rise to S rise) | 38.59 fJ | A 10.46 fF, B 10.19 fF, CI 7.89 fF |

An adder is also scored on the ripple path of a 16-bit ripple adder. Three instances are chained CO to CI, and the path adds the first CO through the driver, 14 times the middle one's CI to CO, and the third one's CI to S with its CI driven by the second CO, because the last bit's A and B settle at the start. Each term is the slowest over the input states of its own bit, the terms are added for each edge of the rippling carry, and the slower edge is taken. The carry stage below is the slowest over both edges.

| Cell | Sites | Area | Corner | Carry stage (CI to CO) | Ripple path of 16 bits |
|---|---|---|---|---|---|
| FA_X1 | 24 | 43.546 um2 | typ_1p20V_25C | 111.4 ps | 1976.3 ps (189.6 + 14 x 111.4 + 226.6) |
| kit composite | 29 | 52.618 um2 | typ_1p20V_25C | 119.7 ps | 2029.0 ps (225.8 + 14 x 119.7 + 127.7) |
| FA_X1 | 24 | 43.546 um2 | slow_1p08V_125C | 178.3 ps | 3141.4 ps (280.5 + 14 x 177.8 + 371.8) |
| kit composite | 29 | 52.618 um2 | slow_1p08V_125C | 192.4 ps | 3233.8 ps (334.6 + 14 x 192.4 + 205.5) |

The same path on the same extracted netlists with every wiring capacitor removed, devices and junctions kept, gives the cost of each layout's wiring. The wiring of a composite is that inside its kit cells alone.

| Cell | Corner | Ripple path without wiring | Wiring cost | Wiring on CI, carry node, CO |
|---|---|---|---|---|
| FA_X1 | typ_1p20V_25C | 1431.7 ps | 544.7 ps (38.0 %) | 3.17 fF, 1.19 fF (co_b), 0.42 fF |
| kit composite | typ_1p20V_25C | 1647.3 ps | 381.8 ps (23.2 %) | 1.30 fF, 1.10 fF (abc_b), 0.80 fF |
| FA_X1 | slow_1p08V_125C | 2240.7 ps | 900.7 ps (40.2 %) | |
| kit composite | slow_1p08V_125C | 2606.6 ps | 627.3 ps (24.1 %) | |

C2R_X1 is set beside the three C-elements of the Chisel Async Test tile (section C Elements), each built of kit cells with a reset gate added (`tests/cases/tiles/`). The delay of A or B to Q is taken with the other input already at the new level.

| Cell | Sites | A to Q | B to Q | RESET_B to Q, rise and fall | Energy |
|---|---|---|---|---|---|
| C2R_X1 | 9 | 262.9 ps | 253.1 ps | 226.2 ps, 218.4 ps | 25.59 fJ |
| AOI with feedback, sg13g2_nor2b_1 reset | 16 | 266.4 ps | 257.5 ps | 183.6 ps, 127.8 ps | 31.22 fJ |
| 2:1 mux with feedback, sg13g2_and2_1 reset | 25 | 348.3 ps | 343.7 ps | 155.2 ps, 135.4 ps | 46.89 fJ |
| NOR SR latch, sg13g2_o21ai_1 reset | 18 | 272.1 ps | 273.7 ps | 187.3 ps, 141.2 ps | 31.91 fJ |

All figures come from `make compare`, which writes `reports/cells.md` with leakage beside them; the FA_X1 ripple path is also the delay score of its sizing run in `cells/fa/FA_X1.toml`. XOR2_X1 is 4.7 % faster than the kit's xor2_1 and draws 1.8 % less energy. MAJ3_X1 is 12 % faster than its composite, draws 8 % less energy and takes 5 fewer sites. FA_X1 builds a ripple adder 2.6 % faster than the composite at typ_1p20V_25C and 2.9 % faster at slow_1p08V_125C, in 5 fewer sites and with 16.0 % less energy. Its carry stage is 6.9 % faster, but its last CI to S takes 226.6 ps against the composite's 127.7 ps, because its AOI21 drives the load directly. Its devices alone would give a path 13.1 % faster than the composite's, and its wiring costs 544.7 ps, most of it on CI, which crosses the p stage to reach the S stage (`doc/fa.md`). Its slowest arc, B to S through four gates, is 41.4 % slower than the composite's, so FA_X1 suits a carry chain better than a tree of adders whose A and B arrive late. `tests/test_ripple.py` runs sixteen chained instances of each in one deck at both corners and holds the score to that within 3 %. `signoff/pending` holds the row until FA_X1 reaches 0.9 times the composite's ripple path. C2R_X1 is faster on its data arcs than every tile construction and takes less energy and area, but its reset is slower: RESET_B to Q takes 21 to 46 % longer than in the tile constructions, whose reset gate sits at their output.

### Sizes

The sizes of each cell are chosen by the sizing loop (`make size CELL=NAME`) and written to `cells/FAMILY/CELL.toml` with the command and commit that chose them. `reports/sizing.md` gives each grid, front and choice. A symbol that begins with nf_ is a finger count. It gives the number of gates that each device it sizes has on its diffusion strip, and the width symbols beside it give the width of one finger, so the schematic writes the device with `ng` equal to the count and the total width. A finger lets a device grow past the width that the row height leaves a single gate. A count below 1 or not a whole number, or a finger under 0.15 um, is refused with the family, the symbol and the value.

Each family states a budget of sites (`SITE_BUDGET`), which both its `sites()` and its recipe's room check use. The loop first asks `sites()` for the width of every grid point. A point that needs more sites than the budget is recorded in the front file as infeasible, with its width, and is never drawn, so a Cartesian grid may hold finger counts that fit only beside smaller ones. The loop then draws every other point before it scores any. A finger count that the recipe can never wire raises `FingerError` and stops the loop before anything under `cells/` is written. A width that the recipe cannot draw (one that leaves no room for a contact, for example) raises `LayoutError`, and that candidate stays in the front file as infeasible with its reason while the loop goes on.

A family may bound the energy by its kit composite (`ENERGY_BOUND = "composite"`) in place of naming the terms of its choice. The loop then scores the composite once per run on the candidates' own bench, with its kit cells extracted in the run folder, which gives the energy that `make compare` reports for it. Of the front points whose energy is at most that bound, it takes the one with the least delay score, and a tie in delay goes to the lesser energy. The record gives the bound as `energy_bound_fJ`. A front with no point at or under the bound stops the loop with the bound and the least energy found, and the candidates are left in `build/size/CELL/front.csv`.

| Cell | Symbol | Devices | Chosen |
|---|---|---|---|
| XOR2_X1 | wn_nor, wp_nor | NOR2 NMOS and PMOS | 0.54 um, 1.00 um |
| XOR2_X1 | wn_out, wp_out, nf_out | AOI21 NMOS and PMOS, fingers | 0.54 um, 1.24 um, 1 |
| MAJ3_X1 | wn1, wp1 | mirror majority NMOS and PMOS | 0.52 um, 0.88 um |
| MAJ3_X1 | wn2, wp2, nf_out | output inverter NMOS and PMOS, fingers | 0.56 um, 0.84 um, 1 |
| FA_X1 | wn_c, wp_c, nf_c | carry gate NMOS and PMOS, fingers (one only) | 0.61 um, 0.99 um, 1 |
| FA_X1 | wn_o, wp_o, nf_o | CO inverter NMOS and PMOS, fingers | 0.74 um, 0.99 um, 1 |
| FA_X1 | wn_x, wp_x | p = A ^ B, NOR2 and AOI21 NMOS and PMOS | 0.30 um, 0.40 um |
| FA_X1 | wn_i, wp_i | NOR2 of the S stage, NMOS and PMOS | 0.30 um, 0.30 um |
| FA_X1 | wn_s, wp_s | AOI21 of the S stage, NMOS and PMOS | 0.50 um, 0.60 um |
| C2R_X1 | wn1, wp1 | majority stage NMOS and PMOS | 0.58 um, 0.84 um |
| C2R_X1 | wn2, wp2, nf_out | output inverter NMOS and PMOS, fingers | 0.55 um, 0.74 um, 1 |
| C2R_X1 | wn_r, wp_r | reset NMOS and PMOS | 0.96 um, 0.60 um |

Every grid holds two finger counts of the output stage (XOR2_X1, MAJ3_X1, C2R_X1) or of the CO inverter (FA_X1), and each X1 cell keeps one finger. The X1 cells drive four inverter inputs, where a second finger buys less delay than it costs in energy and area.

FA_X1 forms its sum from p = A ^ B, so its carry gate drives the CO inverter alone. It is sized with `ENERGY_BOUND = "composite"` and a budget of 24 sites, five fewer than the composite's 29. In the run recorded in `cells/fa/FA_X1.toml` (`make size CELL=FA_X1` at 6dff3e2), the bound was 38.59 fJ and every scored point stayed under it (31.77 to 33.93 fJ). The fastest point, FA_X1__c044, takes 1976.3 ps on the ripple path. Two CO inverter fingers were slower at every size (2066.0 to 2212.2 ps against 1976.3 to 2111.4 ps with one), because they add more to co_b than they take from CO. Three fingers need 25 sites, so those 16 points were recorded as over the budget and never drawn. The carry gate keeps one finger, because a second one would put co_b at both ends of the carry strip. `doc/fa.md` gives the layout and every circuit that was scored, with the runs that scored them.

### Pins

| Cell | Inputs | Outputs | Supplies |
|---|---|---|---|
| XOR2_X1 | A, B | Y | VDD, VSS |
| MAJ3_X1 | A, B, C | Y | VDD, VSS |
| FA_X1 | A, B, CI | S, CO | VDD, VSS |
| C2R_X1 | A, B, RESET_B | Q | VDD, VSS |

Every signal pin has a Metal1 pin shape at least 0.71 um long along the row and 0.21 um high, so a Metal2 track crosses it wherever the cell is placed. All Metal1 of a signal pin keeps 0.235 um from the cell's sides, half of the 0.18 um Metal1 space plus half of the 0.29 um Via1 landing, so the router can land a Via1 anywhere on a pin and still keep clear of the neighbouring cell. The LEF writer refuses a cell that breaks this. The rails are 0.44 um wide and centred on the cell's top and bottom edges. `views/vumaj.lef` gives every pin shape.

## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Magic, Netgen and ngspice on the path, Python 3.11 or newer with the venv module, and the sign-off command `signoff`. Two commands build and test the library:

```
make
make test
```

`make` creates `.venv` from `pyproject.toml` on the first run, then measures the row template and writes every schematic, layout and the LEF under `build/`. It extracts every cell with `signoff extract`, characterises the extracted netlists in ngspice at both corners, and writes the Liberty files and the Verilog from the results. A cell whose netlist, family and characteriser are unchanged since its last characterisation is not simulated again. `make test` places and routes the showcase block (`blocks/showcase/`), runs the project's own tests and then `signoff run signoff/vumaj.toml` on what has just been built, and prints each stage with its count and time.

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. The `plan:` rows of `signoff/pending` are the project's own keys, which signoff does not judge, so a run ends with `SIGNOFF PASS` while they stand. A run ends with `SIGNOFF OPEN` when a check of signoff fails and every failure is listed in `signoff/pending` under signoff's own key with its reason. `make test` accepts either ending and fails on any other, and no release is cut while `signoff/pending` holds a row.

### Time on two cores

`.ci/run` on a clean clone of 0d4326a with an empty HOME, held to two cores of the build machine with `taskset -c 0,1`, took 44 min 23 s including the package installs. That was before FA_X1 took 24 sites and before the tests of its budget and of the wiring, and no two-core run has been made since. The other six cores were idle but for a few seconds of unit tests. The stages as `make` and `make test` printed them:

| Stage | Count | Time |
|---|---|---|
| Characterisation | 80 decks, 3588 table points, 4 cells at 2 corners | 850.0 s |
| Dense showcase block through the flow | 1 flow | 420.3 s |
| Project tests | 501 tests | 1114.4 s |
| `signoff run signoff/vumaj.toml` | 4 cells, 15 checks, 3 planted faults | 224.7 s |

Characterisation took 0.47 core-seconds a table point in that run.

## Working on a cell

| Command | What it does |
|---|---|
| `make layout CELL=XOR2_X1` | rewrites only that cell's schematic and GDS |
| `make liberty` | rewrites the Liberty files and the Verilog from the characterisation in `build/char/`, without ngspice |
| `make size CELL=MAJ3_X1` | runs the sizing loop on the family's grid and rewrites `CELL.toml` and `CELL.front.csv` |
| `make sizing-report` | rewrites `reports/sizing.md` from the committed sizing runs |
| `make compare` | scores every cell beside its kit cell or composite and writes `reports/cells.md` |
| `make block` | places and routes the showcase block |
| `signoff run signoff/vumaj.toml --only drc` | the kit's DRC on every cell, through signoff |
| `make accept` | copies the built template, schematics, LEF, Liberty and Verilog to their committed places |
| `make clean` | removes `build/` |

Every writer writes under `build/`. Signoff compares each committed view with the one just built (its `rebuilt` check), so after a change you run `make` and then `make accept`, and commit the views with the change. GDS, extraction output and logs are never committed.

A family lives in `cells/FAMILY/`: `FAMILY.py` holds the topology with size symbols, the function, the pins, the layout recipe, the sizing grid and the kit composite, `CELL.toml` the sizes, `CELL.front.csv` the last sizing run, and `CELL.spice` the schematic written from the sizes. The sizing runs of XOR2_X1, MAJ3_X1 and C2R_X1, at d291b39, ran two at a time on four cores each (`taskset -c 0-3` and `taskset -c 4-7`). As `make size` printed them, with signoff's DRC and LVS on each front member, they took 4.6 s a candidate for XOR2_X1 (220.7 s for 48 candidates), 5.6 s for MAJ3_X1 (302.5 s for 54) and 13.9 s for C2R_X1 (667.7 s for 48). The run of FA_X1 at 6dff3e2 took 1005.7 s for 48 candidates on eight cores beside a few minutes of unit tests, of which 16 were over the budget and never drawn, so the 32 scored on the ripple path took about 31 s each. Each run works in its own folder under `build/size/CELL/`, extracts its driver there, and takes as many workers as the cores that it may use, so runs of different cells can go side by side. A second run of the same cell into the same folder stops at once. It never runs in CI. The project has no DRC runner of its own: every DRC verdict comes from signoff. What each layout back end gave in the kit's DRC is recorded in `reports/backends.md`.

## Liberty and Verilog

Each corner has a main Liberty file, `views/vumaj_typ_1p20V_25C.lib` and `views/vumaj_slow_1p08V_125C.lib`. Its arcs have no `when`, and each table point holds the slowest of the side states that the characteriser measured, so maximum delays are safe. signoff judges the main files.

A file that holds only the slowest state makes the earliest arrival too late, and a race or a hold check can then pass when it fails. For minimum delays each corner also has an early file in `views/early/` with the fastest side state at each point and a library name of its own (`vumaj_typ_1p20V_25C_early`). You read it with `-min` after the main file:

```
read_liberty views/vumaj_typ_1p20V_25C.lib
read_liberty -min views/early/vumaj_typ_1p20V_25C_early.lib
```

Read first, or with a plain `read_liberty`, an early file replaces the main file's tables without a warning. You must therefore name the main files one by one in a flow, never by a pattern such as `vumaj_*.lib`.

The Verilog models in `views/vumaj.v` carry a `specify` block whose delays are those of the typical main file at the middle input slew (0.3294 ns) and the middle load (0.0648 pF).

Internal power is the energy that an input edge draws from VDD, less leakage and the C V^2 of the load. Where an edge moves both S and CO of FA_X1, each output's table holds half of that energy, so a power tool that adds the outputs counts it once. S's groups carry a `when` for each side state, because in two of the four states the edge moves S alone, and every other group holds the mean over its side states. OpenSTA applies no `when` to an output whose function depends on the related pin, so it takes the mean of S's groups, which is right on average over the side states but not in each one.

C2R_X1 holds its state, so its Liberty cell carries a `statetable` on the internal node IQ, and Q follows IQ. Its arcs from A and B to Q are positive unate, each measured with the other input already at the new level. The arc from RESET_B to Q has both edges: the fall is the slowest of the three states that hold Q high, and the rise is the release of RESET_B with A and B high. The shortest RESET_B low time that clears Q, taken below half VDD at the pin from A = 1, B = 0 and Q = 1 with RESET_B driven by a sg13g2_inv_1 whose input edges take 18.6 ps (20 to 80 %) and Q loaded by four sg13g2_inv_1 inputs, is 118.4 ps at typ_1p20V_25C and 186.6 ps at slow_1p08V_125C, from a sweep in 2 ps steps on the held-state deck of `vumaj/scoring.py` at bacadf5. Its Verilog model is a behavioural `always` block, which Yosys and Verilator read.

| Corner | Process | VDD | Temperature |
|---|---|---|---|
| typ_1p20V_25C | tt | 1.20 V | 25 C |
| slow_1p08V_125C | ss | 1.08 V | 125 C |

## Open items

`signoff/pending` is the one list of what is not met or not built yet, and CI prints it. The review of the plan, with the test or run that covers each finding, is in `doc/design_review.rst`.
