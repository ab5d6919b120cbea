# Planted faults

Each planted fault is a patch here that signoff applies to a copy of the project, named by a `[[fault]]` entry in `signoff/vumaj.toml`. Its first lines say that it is a deliberate test bug.

| Patch | Build in the copy | What must fail |
|---|---|---|
| `worst_state.patch` (`worst()` returns the least value) | `make liberty` | signoff `arcs` |

The schematic-scoring and C2R_X1 faults of the plan are listed in `signoff/pending` until the parts they break exist.
