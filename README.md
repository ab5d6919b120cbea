# vumaj

vumaj is a standard-cell library for IHP SG13G2 that adds the cells a self-timed datapath needs and the kit does not ship: XOR-class gates, majority, full and half adders, and Muller C-elements. Every cell sits on the kit's 3.78 um CoreSite rows and abuts the cells of sg13g2_stdcell. The layout of each cell is generated from a recipe in Python, and the schematic is written from a separate transistor topology, so LVS compares two independent descriptions.

The row template (site, rails, well edges, implants, well ties, routing tracks) is measured from the kit's own cells, not assumed, and is kept in `template/sg13g2.json`. Cell layouts are drawn with klayout.db on that template. Signal pins lie on Metal1 along the row and are at least 0.42 um plus a Via1 landing long, so the router reaches each one from a Metal2 track wherever the cell is placed.

## Cells

| Cell | Function | Width | State | Figures and the run that made them |
|---|---|---|---|---|
| XOR2_X1 | Y = A ^ B | 8 sites (3.84 um) | drawn; DRC, abutment, LVS, extraction, LEF, original and logic pass; no Liberty yet | area 14.515 um2 and extracted wiring capacitance 3.63 fF, from `signoff run signoff/vumaj.toml` (figures `XOR2_X1.area_um2` and `XOR2_X1.wiring_fF`) |
| MAJ3_X1 | Y = AB + AC + BC | | not drawn | |
| FA_X1 | S = A ^ B ^ CI, CO = MAJ(A, B, CI) | | not drawn | |
| C2R_X1 | C-element, Q cleared while RESET_B is low | | not drawn | |

The second and third releases (XNOR2_X1, XOR2_X2, MAJ3_X2, HA_X1, C2_X1, XOR3_X1, then the 4:2 compressor, X4 drives and asymmetric C-elements) are listed in `signoff/pending` until they are drawn.

XOR2_X1 is a NOR2 into an AOI21 with all NMOS 0.64 um and all PMOS 1.00 um wide. These sizes are set in `cells/xor2/XOR2_X1.toml` within the layout bands of the recipe and do not come from the sizing loop yet.

| Pin | Direction | Metal1 along the row |
|---|---|---|
| A | input | 0.84 um |
| B | input | 1.215 um |
| Y | output | 1.34 um |
| VDD, VSS | supply | rails 0.44 um wide, centred on the cell edges |

## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Magic, Netgen and ngspice on the path, Python 3.11 or newer with the venv module, and the sign-off command `signoff`. Two commands build and test the library:

```
make
make test
```

`make` creates `.venv` from `pyproject.toml` on the first run, then measures the row template and writes every schematic, layout, the LEF and the Verilog under `build/`. `make test` runs the project's own tests and then `signoff run signoff/vumaj.toml` on what `make` has just built, and prints each stage with its count and time.

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. Until every item of the plan is built, the run ends with `SIGNOFF OPEN`, which means that everything that failed is listed in `signoff/pending` with its reason. `make test` fails on any other ending.

## Working on a cell

| Command | What it does |
|---|---|
| `make layout CELL=XOR2_X1` | rewrites only that cell's schematic and GDS |
| `signoff run signoff/vumaj.toml --only drc` | the kit's DRC on every cell, through signoff |
| `make accept` | copies the built template, schematics, LEF and Verilog to their committed places |
| `make clean` | removes `build/` |

Every writer writes under `build/`. Signoff compares each committed view with the one just built (its `rebuilt` check), so after a change you run `make` and then `make accept`, and commit the views with the change. GDS, extraction output and logs are never committed.

A family lives in `cells/FAMILY/`: `FAMILY.py` holds the topology with size symbols, the function, the pins and the layout recipe, `CELL.toml` the sizes, and `CELL.spice` the schematic written from them. The project has no DRC runner of its own: every DRC verdict comes from signoff. What each layout back end gave in the kit's DRC is recorded in `reports/backends.md`.

## Open items

`signoff/pending` is the one list of what is not met or not built yet, and CI prints it. The review of the plan, with the test or run that covers each finding, is in `doc/design_review.rst`.
