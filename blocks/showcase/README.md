# Showcase block

The showcase block places the vumaj cells among kit cells on the CoreSite rows and routes them densely with OpenROAD-flow-scripts, so that signoff can run the kit's DRC and LVS on a routed GDS. It holds two parts. The junction rows set every row cell of the library beside every other in fixed abutment, and two lanes chain the cells through kit gates where the placer puts them. Everything else is placed by the global placer at a target density of 0.88.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | clock, 2.0 ns period in `constraint.sdc` |
| rst_n | input | 1 | asynchronous reset of every register and of the C2R_X1 instances in the lanes, active low |
| operands_in | input | 20 | ten operand bits for each lane |
| results | output | 8 | the registered links, one for each lane and stage |
| junction_seeds | input | 8 | seeds of the junction rows, registered before use |
| junction_results | output | 60 | the captured outputs of the junction rows, one for each, with today's four cells |

## Junction rows

The driver writes the junction rows from `vumaj.cells.library()` before every run, so a new cell joins them with no edit. Each cell enters as two symbols, drawn and mirrored along the row (N and FN in an N row, FS and S in an FS row). A walk that passes every ordered pair of symbols once, a cell beside itself included, is an Eulerian circuit of the complete directed graph on the symbols. For n cells it has 4n² pairs and 4n² + 1 instances, and the walk is laid out once in N rows and once in FS rows. A walk longer than a row is cut into runs of nearly equal width, and each run after the first starts again with the cell that ended the one before, so no pair is lost at a cut and each cut adds one instance. The runs are centred in rows that lie eight rows apart, one Metal1 track period, because the router then computes the pin access of their cells once.

With XOR2_X1, MAJ3_X1, FA_X1 and C2R_X1 the block holds 128 ordered pairs in 136 fixed instances:

| Rows | Orientation | Instances | Sites used of 218 |
|---|---|---|---|
| 0, 8, 16, 24 | N (cells N and FN) | 68 | 212, 205, 192, 209 |
| 1, 9, 17, 25 | FS (cells FS and S) | 68 | 212, 205, 192, 209 |

Along each run the cells are chained in segments of up to three: the outputs of one cell drive the first inputs of the next, and every output that no neighbour takes is captured in a register. Every other input reads a captured bit of the two segments before or a registered seed, so each instance lies on a timed path from register to register, and every captured bit also leaves the block on `junction_results`. The two generated files are written to `build/blocks/showcase/`:

| File | Contents |
|---|---|
| `junctions.v` | module `showcase_junctions` with its instances, registers and the widths of its ports, read before `showcase.v` |
| `junctions.tcl` | a POST_FLOORPLAN_TCL hook that checks the rows and fixes each instance on its row, site and orientation with odb |

The hook stops the flow when an instance is missing from the netlist, has another cell, or does not fit its row, or when a row has another orientation than the plan.

## Lanes

Each lane is a chain of vumaj cells with a kit gate after each one. Registers launch the operands and capture every link of the chain on the same clock. A lane holds four stages, XOR2_X1 into a sg13g2_nand2_1, MAJ3_X1 into a sg13g2_nor2_1, FA_X1 into a sg13g2_xnor2_1 of its S and CO, and C2R_X1 into a sg13g2_nand2_1, and synthesis picks the kit's flip-flops. The RESET_B pin of every C2R_X1 in a lane takes the block's `rst_n`. The lane cells are placed and mirrored by the placer, so they meet kit cells on both sides.

## Building the block

You build the cell views with `make` first. The flow also needs the two main Liberty files in `build/views/`. Then run:

```
.venv/bin/python -m vumaj.block
```

The driver copies the ihp-sg13g2 platform from `$FLOW_HOME` to `build/blocks/platform/ihp-sg13g2` on every run and adds to the copy the LEF, the Liberty files that `config.mk` names and the GDS of every cell of the library. It writes the junction rows, runs the flow to `finish` with NUM_CORES taken from `nproc`, and prints one stage line with the run time.

| Result | Path |
|---|---|
| Routed database | `build/blocks/showcase/6_final.odb` |
| Final GDS | `build/blocks/showcase/6_final.gds` |
| Whole flow output | `build/blocks/showcase/flow.log` |
| Logs, reports and results of the flow | `build/blocks/showcase/flow/` |

The run fails when a view is missing, when the flow fails, when the flow's logs show a vumaj Liberty file other than the two named or miss one of them, and when a cell of the library has no instance in the routed netlist. It also reads `6_final.def` and fails when a junction instance is not fixed where the plan put it, or when any of the ordered pairs does not abut in a row of each orientation.

`config.mk` sets PLACE_DENSITY to 0.88. The core holds 10680 um² of rows, of which the fixed junction rows take 2968 um² (1636 sites, FA_X1 at 24 sites). In the run of `.ci/run` on a clean clone of eb341fc on eight cores, the cells took 8940 um² of the core (84 %) after global placement, and timing repair and the clock tree raised this to 9869 um² (92 %) after routing, in 454 cells besides 165 fill cells. Detailed routing left 308, 52 and 82 violations after its first three iterations and none after the fourth. These figures are read from that run's `3_3_place_gp.json`, `5_2_route.json` and `6_report.json` under `build/blocks/showcase/flow/logs/`, and the sites from its `junctions.tcl`.

The block stage of that run took 249.7 s on eight cores. The router's pin access took 27 s of it in global routing and 29 s in detailed routing, as `5_1_grt.log` and `5_2_route.log` give them. The run of `.ci/run` on a clean clone of 0d4326a under `taskset -c 0,1`, with FA_X1 at 17 sites, took 420.3 s for the block stage on its two cores.

You check the result with:

```
signoff run signoff/vumaj.toml --only routed -v
```

The flow's own `make lvs` fails as installed and is not used. Signoff adds the block's pins to the drawn metal before its DRC and LVS, so the flow's pin shapes on datatype 16 need no copy.

## Liberty files

`config.mk` names `build/views/vumaj_typ_1p20V_25C.lib` and `build/views/vumaj_slow_1p08V_125C.lib` one by one, and the flow times the block at both corners. Never name the files by a pattern such as `vumaj_*.lib`, and never name a file in `build/views/early/`, because the early files serve `read_liberty -min` alone. The driver refuses such a configuration before it runs the flow, and `tests/test_showcase.py` checks the committed one.

## Floorplan and fill

The die is 145 um square and the core is 104.64 um by 102.06 um once snapped to the sites and rows, 27 rows of 218 sites. The kit's power ring needs a core of at least 100 um, 20 um inside the die, so the block cannot shrink below this however few cells it has. FILL_CELLS names the kit's fill cells alone (sg13g2_fill_1, _2, _4 and _8), because its decap cells break rule M1.b.

## Adding a cell

The junction rows take a new cell by themselves. A walk over n cells needs about 4n² instances, so a fifth cell of nine sites makes the walk fill six rows of each orientation, which still fit the core. The driver stops with the cell's name when a cell is unknown to the library or too wide for two of it to share a row.

A new cell also adds one stage to `showcase_lane` in `showcase.v`: a wire for its output, the cell, and a kit gate that drives the next link. For MAJ3_X1 the stage reads:

```verilog
  // Stage 2: MAJ3_X1 into a NOR2
  wire maj3_y;
  MAJ3_X1 maj3 (.A(link[1]), .B(operands[3]), .C(operands[4]), .Y(maj3_y));
  sg13g2_nor2_1 maj3_gate (.A(maj3_y), .B(operands[5]), .Y(link[2]));
```

You then raise `SHOWCASE_STAGES` by one and `SHOWCASE_OPERANDS` by the operand bits that the stage reads, both at the top of the file. FA_X1 has two outputs, so its kit gate should take both S and CO (a sg13g2_xnor2_1, for example) to keep both on a timed path. A cell with a reset takes `rst_n`, which every lane receives, as C2R_X1 does.

`config.mk` does not change, because the driver copies the GDS of every cell in the library and the LEF and Liberty files hold every cell. A cell of the library that the block does not use stops the driver, and signoff's `routed` check fails on it too.
