# Planted faults

Each planted fault is a patch here that signoff applies to a copy of the project, named by a `[[fault]]` entry in `signoff/vumaj.toml`. Its first lines say that it is a deliberate test bug. None is written yet, and the three faults of the plan are listed in `signoff/pending`.
