# Showcase block

The showcase block places the vumaj cells among kit cells on the CoreSite rows and routes them with OpenROAD-flow-scripts, so that signoff can run the kit's DRC and LVS on a routed GDS. The block has eight lanes. Each lane is a chain of vumaj cells with a kit gate after each one. Registers launch the operands and capture every link of the chain on the same clock, so each stage lies on a timed register-to-register path. Today a lane holds four stages, XOR2_X1 into a sg13g2_nand2_1, MAJ3_X1 into a sg13g2_nor2_1, FA_X1 into a sg13g2_xnor2_1 of its S and CO, and C2R_X1 into a sg13g2_nand2_1, and synthesis picks the kit's flip-flops. The RESET_B pin of every C2R_X1 takes the block's `rst_n`, so the C-elements are cleared with the registers.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | clock, 2.0 ns period in `constraint.sdc` |
| rst_n | input | 1 | asynchronous reset of every register and every C2R_X1, active low |
| operands_in | input | 80 | ten operand bits for each lane |
| results | output | 32 | the registered links, one for each lane and stage |

## Building the block

You build the cell views with `make` first. The flow also needs the two main Liberty files in `build/views/`. Then run:

```
.venv/bin/python -m vumaj.block
```

The driver copies the ihp-sg13g2 platform from `$FLOW_HOME` to `build/blocks/platform/ihp-sg13g2` on every run and adds to the copy the LEF, the Liberty files that `config.mk` names and the GDS of every cell of the library. It then runs the flow to `finish` with NUM_CORES taken from `nproc`, and prints one stage line with the run time.

| Result | Path |
|---|---|
| Routed database | `build/blocks/showcase/6_final.odb` |
| Final GDS | `build/blocks/showcase/6_final.gds` |
| Whole flow output | `build/blocks/showcase/flow.log` |
| Logs, reports and results of the flow | `build/blocks/showcase/flow/` |

The run fails when a view is missing, when the flow fails, when the flow's logs show a vumaj Liberty file other than the two named or miss one of them, and when a cell of the library has no instance in the routed netlist. The whole run took 66 s on 8 cores, and 91 to 97 s when it was limited to 2 cores of the same machine with `taskset` while other jobs loaded it.

You check the result with:

```
signoff run signoff/vumaj.toml --only routed -v
```

The flow's own `make lvs` fails as installed and is not used. Signoff adds the block's pins to the drawn metal before its DRC and LVS, so the flow's pin shapes on datatype 16 need no copy.

## Liberty files

`config.mk` names `build/views/vumaj_typ_1p20V_25C.lib` and `build/views/vumaj_slow_1p08V_125C.lib` one by one, and the flow times the block at both corners. Never name the files by a pattern such as `vumaj_*.lib`, and never name a file in `build/views/early/`, because the early files serve `read_liberty -min` alone. The driver refuses such a configuration before it runs the flow, and `tests/test_showcase.py` checks the committed one.

## Floorplan and fill

The die is 145 um square and the core is 104.64 um by 102.06 um once snapped to the sites and rows. The kit's power ring needs a core of at least 100 um, 20 um inside the die, so the block cannot shrink below this however few cells it has. FILL_CELLS names the kit's fill cells alone (sg13g2_fill_1, _2, _4 and _8), because its decap cells break rule M1.b.

## Adding a cell

A new cell adds one stage to `showcase_lane` in `showcase.v`: a wire for its output, the cell, and a kit gate that drives the next link. For MAJ3_X1 the stage reads:

```verilog
  // Stage 2: MAJ3_X1 into a NOR2
  wire maj3_y;
  MAJ3_X1 maj3 (.A(link[1]), .B(operands[3]), .C(operands[4]), .Y(maj3_y));
  sg13g2_nor2_1 maj3_gate (.A(maj3_y), .B(operands[5]), .Y(link[2]));
```

You then raise `SHOWCASE_STAGES` by one and `SHOWCASE_OPERANDS` by the operand bits that the stage reads, both at the top of the file. FA_X1 has two outputs, so its kit gate should take both S and CO (a sg13g2_xnor2_1, for example) to keep both on a timed path. A cell with a reset takes `rst_n`, which every lane receives, as C2R_X1 does.

`config.mk` does not change, because the driver copies the GDS of every cell in the library and the LEF and Liberty files hold every cell. A cell of the library that the block does not use stops the driver, and signoff's `routed` check fails on it too.
