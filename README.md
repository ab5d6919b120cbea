# vumaj

vumaj is a standard-cell library for IHP SG13G2 that adds the cells a self-timed datapath needs and the kit does not ship: XOR-class gates, majority, full and half adders, and Muller C-elements. Every cell sits on the kit's 3.78 um CoreSite rows and abuts the cells of sg13g2_stdcell. The layout of each cell is generated from a recipe in Python, and the schematic is written from a separate transistor topology, so LVS compares two independent descriptions.

The row template (site, rails, well edges, implants, well ties, routing tracks) is measured from the kit's own cells, not assumed, and is kept in `template/sg13g2.json`. Cell layouts are drawn with klayout.db on that template. Signal pins lie on Metal1 along the row and are at least 0.42 um plus a Via1 landing long, so the router reaches each one from a Metal2 track wherever the cell is placed.

## Cells

| Cell | Function | Width | State |
|---|---|---|---|
| XOR2_X1 | Y = A ^ B | 8 sites (3.84 um, 14.515 um2) | drawn, characterised at typ_1p20V_25C and slow_1p08V_125C, routed in the showcase block; every check of `signoff run signoff/vumaj.toml` passes |
| MAJ3_X1 | Y = AB + AC + BC | | not drawn |
| FA_X1 | S = A ^ B ^ CI, CO = MAJ(A, B, CI) | | not drawn |
| C2R_X1 | C-element, Q cleared while RESET_B is low | | not drawn |

The second and third releases (XNOR2_X1, XOR2_X2, MAJ3_X2, HA_X1, C2_X1, XOR3_X1, then the 4:2 compressor, X4 drives and asymmetric C-elements) are listed in `signoff/pending` until they are drawn.

XOR2_X1 is a NOR2 into an AOI21 with all NMOS 0.64 um and all PMOS 1.00 um wide. These sizes are set in `cells/xor2/XOR2_X1.toml` within the layout bands of the recipe and do not come from the sizing loop yet.

| Pin | Direction | Metal1 along the row |
|---|---|---|
| A | input | 0.84 um |
| B | input | 1.215 um |
| Y | output | 1.34 um |
| VDD, VSS | supply | rails 0.44 um wide, centred on the cell edges |

### At the scoring point

Each input is driven by a sg13g2_inv_1 whose input sees a 96.6 ps ramp (20 to 80 %), and each output is loaded by four sg13g2_inv_1 inputs. Delay runs from the driver's input to the cell's output, energy is the mean over every arc and both edges of the charge that the cell and its drivers draw from VDD, and input capacitance is the charge through each pin over a full swing. Both cells are extracted with `signoff extract` and simulated at typ_1p20V_25C.

| Cell | Slowest arc | Energy | Input capacitance |
|---|---|---|---|
| XOR2_X1 | 194.5 ps (A rise to Y rise) | 19.59 fJ | A 4.77 fF, B 5.12 fF |
| sg13g2_xor2_1 | 187.7 ps (B rise to X rise) | 19.51 fJ | A 4.88 fF, B 4.58 fF |

The figures come from `.venv/bin/python -m vumaj.scoring XOR2_X1 sg13g2_xor2_1` after `make`. XOR2_X1 is 3.6 % slower than the kit's xor2_1 at equal energy, so it does not yet beat the kit cell. The row `plan:sizing:XOR2_X1` in `signoff/pending` stays until the sizing loop has re-sized it.

## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Magic, Netgen and ngspice on the path, Python 3.11 or newer with the venv module, and the sign-off command `signoff`. Two commands build and test the library:

```
make
make test
```

`make` creates `.venv` from `pyproject.toml` on the first run, then measures the row template and writes every schematic, layout and the LEF under `build/`. It extracts every cell with `signoff extract`, characterises the extracted netlists in ngspice at both corners, and writes the Liberty files and the Verilog from the results. A cell whose netlist, family and characteriser are unchanged since its last characterisation is not simulated again. `make test` places and routes the showcase block (`blocks/showcase/`), runs the project's own tests and then `signoff run signoff/vumaj.toml` on what has just been built, and prints each stage with its count and time.

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. Until every item of the plan is built, the run ends with `SIGNOFF OPEN`, which means that everything that failed is listed in `signoff/pending` with its reason. `make test` fails on any other ending.

## Working on a cell

| Command | What it does |
|---|---|
| `make layout CELL=XOR2_X1` | rewrites only that cell's schematic and GDS |
| `make liberty` | rewrites the Liberty files and the Verilog from the characterisation in `build/char/`, without ngspice |
| `make block` | places and routes the showcase block |
| `signoff run signoff/vumaj.toml --only drc` | the kit's DRC on every cell, through signoff |
| `make accept` | copies the built template, schematics, LEF, Liberty and Verilog to their committed places |
| `make clean` | removes `build/` |

Every writer writes under `build/`. Signoff compares each committed view with the one just built (its `rebuilt` check), so after a change you run `make` and then `make accept`, and commit the views with the change. GDS, extraction output and logs are never committed.

A family lives in `cells/FAMILY/`: `FAMILY.py` holds the topology with size symbols, the function, the pins and the layout recipe, `CELL.toml` the sizes, and `CELL.spice` the schematic written from them. The project has no DRC runner of its own: every DRC verdict comes from signoff. What each layout back end gave in the kit's DRC is recorded in `reports/backends.md`.

## Liberty and Verilog

Each corner has a main Liberty file, `views/vumaj_typ_1p20V_25C.lib` and `views/vumaj_slow_1p08V_125C.lib`. Its arcs have no `when`, and each table point holds the slowest of the side states that the characteriser measured, so maximum delays are safe. signoff judges the main files.

A file that holds only the slowest state makes the earliest arrival too late, and a race or a hold check can then pass when it fails. For minimum delays each corner also has an early file in `views/early/` with the fastest side state at each point and a library name of its own (`vumaj_typ_1p20V_25C_early`). You read it with `-min` after the main file:

```
read_liberty views/vumaj_typ_1p20V_25C.lib
read_liberty -min views/early/vumaj_typ_1p20V_25C_early.lib
```

Read first, or with a plain `read_liberty`, an early file replaces the main file's tables without a warning. You must therefore name the main files one by one in a flow, never by a pattern such as `vumaj_*.lib`.

The Verilog models in `views/vumaj.v` carry a `specify` block whose delays are those of the typical main file at the middle input slew (0.3294 ns) and the middle load (0.0648 pF).

| Corner | Process | VDD | Temperature |
|---|---|---|---|
| typ_1p20V_25C | tt | 1.20 V | 25 C |
| slow_1p08V_125C | ss | 1.08 V | 125 C |

## Open items

`signoff/pending` is the one list of what is not met or not built yet, and CI prints it. The review of the plan, with the test or run that covers each finding, is in `doc/design_review.rst`.
