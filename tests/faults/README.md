# Planted faults

Each planted fault is a patch here that signoff applies to a copy of the project, named by a `[[fault]]` entry in `signoff/vumaj.toml`. Its first lines say that it is a deliberate test bug.

| Patch | Build in the copy | What must fail |
|---|---|---|
| `worst_state.patch` (`worst()` returns the least value) | `make liberty` | signoff `arcs` |
| `schematic_scoring.patch` (the sizing loop ranks by schematic delay) | none | `tests/test_sizing.py -k extracted_choice` |
| `c2r_swap.patch` (RESET_B and A exchanged in the C2R_X1 topology and at its pins) | `make layout CELL=C2R_X1` | signoff `logic` |
