# Layout back ends in the kit DRC

## c4m-flexcell back end

The flexcell back end draws flexcell's own XOR2 (the `_Xor2` class of c4m-flexcell 0.4.7, `xor2_x0`) on a `StdCellCanvas` built the way c4m-pdk-ihpsg13g2 0.1.3 builds its own, with the same technology, the `sg13g2_lv_nmos` and `sg13g2_lv_pmos` devices and L = 0.13 um. Only the row figures differ. They are read from the measured row template: cell height 3.78 um, placement grid 0.48 um, VSS and VDD rails 0.44 um, and the NWell edge at 1.75 um. The cell is exported through pdkmaster's KLayout export as `XOR2_X1_flex`, 3.84 um wide (8 sites), with prBoundary added on 189/4 and the port labels renamed to the library's names.

The XOR2 has 12 transistors (two input inverters and four transmission-gate pairs), every one drawn at the canvas's minimum width, so the back end has two size knobs: `wn` and `wp`, which set those widths for all NMOS and all PMOS devices. The defaults are 0.60 um and 0.88 um, the widest that fit between flexcell's rails and poly rows at this height. flexcell does not check a width against that room. With c4m-pdk-ihpsg13g2's own 0.78 um the NMOS runs into the poly rows and 11 gate regions remain for 12 transistors, so the back end counts the gates and refuses such a drawing.

| Layer | What flexcell writes |
|---|---|
| Metal1 pin (8/2) | one shape per port, the rails included |
| Metal1 label (8/25) | one label per pin shape at its centre, written as i0, i1, q, vdd, vss and renamed to A, B, Y, VDD, VSS |
| prBoundary | not written, because pdkmaster exports no boundary and c4m-pdk-ihpsg13g2 maps prBoundary to 189/0; the back end adds the cell boundary on 189/4 |

You draw the cell and run the kit DRC on it with:

```
.venv/bin/python -m vumaj.layout.flexcell XOR2_X1_flex --out-dir build/flexcell && .venv/bin/python -m vumaj.drc build/flexcell/XOR2_X1_flex.gds
```

The DRC runs the kit's `run_drc.py` with its default rule set and only density turned off (`--no_density`). That default set is two decks: the main table deck and the extra rules of `sg13g2_maximal.drc`, which the kit's DRC guide describes as not verified or tested.

| Rule | Deck | Count | Meaning |
|---|---|---|---|
| Cnt.d | main | 2 | GatPoly enclosure of Cont 0.07 um |
| Cnt.f | extra | 4 | Cont on Activ space to GatPoly 0.11 um |
| Cnt.g1 | main | 3 | pSD space to Cont on nSD-Activ 0.09 um |
| Cnt.j | extra | 10 | Cont on GatPoly over Activ |
| CntB.a | extra | 8 | ContBar width 0.16 um |
| CntB.a1 | extra | 4 | ContBar length 0.34 um |
| CntB.b2 | extra | 14 | ContBar space to Cont 0.22 um |
| CntB.f | extra | 4 | ContBar on Activ space to GatPoly 0.11 um |
| CntB.h1 | main | 4 | Metal1 enclosure of ContBar 0.05 um |
| Gat.c | extra | 12 | GatPoly end cap over Activ 0.18 um |
| Gat.d | main | 2 | GatPoly space to Activ 0.07 um |
| LU.a | extra | 1 | P+Activ in NWell within 20 um of an NWell tie |
| M1.b | main | 4 | Metal1 space 0.18 um |
| M1.c1 | extra | 4 | Metal1 end-cap enclosure of Cont 0.05 um |
| pSD.i | extra | 6 | pSD enclosure of PFET gate 0.30 um |
| Total | | 82 | |

Of the errors the plan expected, M1.b, Cnt.d, Cnt.g1, CntB.h1 and Gat.d are seen. M1.e and Cnt.g2 are not seen at the default widths, but they appear at wn = wp = 0.42 um (see below). The ten rules marked extra come from `sg13g2_maximal.drc`. Every expected rule belongs to the main deck, so the plan's list probably came from a run without the extra deck.

The errors do not come from old rule values. For every rule above that c4m-pdk-ihpsg13g2 0.1.3 carries (M1.b, M1.e, Cnt.d, Cnt.f, Gat.c, Gat.d, pSD.i, pSD.j), its value equals the kit's. It carries no Cnt.g1, Cnt.g2 or contact-bar rules at all. They come from the 0.44 um rails. flexcell places its well-tap strip (Activ 0.105 to 0.405 um) and the rail-side source contacts of the transistors both under the rail, and it expects a rail wide enough to hold both (its own canvas uses 1.12 um). At 0.44 um the tap and the transistor Activ merge into one shape, the gates run on over the tap, contacts overlap into contact bars, and the tap's pSD reaches into the NMOS. The same drawing code on c4m-pdk-ihpsg13g2's own canvas (5.31 um height, 0.80 um grid, 1.12 um rails, 0.78 um widths) gives DRC CLEAN for xor2_x0, inv_x1 and nand2_x1.

The figures of the template are also not met in two places. flexcell puts each rail wholly inside the boundary (0 to 0.44 um and 3.34 to 3.78 um), whereas the kit centres its rails on the boundary edges. Its signal pins are vertical Metal1 strips 0.21 um wide (A at x = 0.54 to 0.75 um), short of the 0.42 um plus a Via1 landing along the row that the row template requires.

### Settings tried

No setting that c4m-pdk-ihpsg13g2 or the canvas accepts gave a clean cell while keeping the template. The package takes no rule values as arguments, because its technology class fixes them. The only rule value that the canvas takes is `min_m1_space`. The kit's deck and rules were left unchanged in every run.

| Setting (template canvas unless stated) | Result |
|---|---|
| wn 0.60, wp 0.88 (default) | 82 violations in 15 rules (table above) |
| wn 0.50, wp 0.70 | 90 violations, adds M1.e 1 and raises Gat.d to 8 |
| wn 0.42, wp 0.42 | 96 violations, adds M1.e 1 and Cnt.g2 3, M1.b 7, Gat.d 8 |
| wn 0.78, wp 0.78 (the package's own widths) | NMOS overlaps the poly rows, 89 violations including Gat.f and pSD.j, now refused by the back end |
| `min_m1_space` 0.22 (the M1.e value) | 84 violations, M1.b stays at 4 and Cnt.e 2 is added |
| `min_m1_space` 0.30 | flexcell stops with "Not enough height for fitting one row" |
| L 0.15 um | 89 violations, adds CntB.d, CntB.j and M1.e |
| rails 0.60, 0.70, 0.80 or 0.90 um at 3.78 um height (outside the template) | flexcell stops with "Not enough height for fitting one row" |
| flexcell inv_x1 and nand2_x1 on the template canvas | 24 and 36 violations, in the same rule families |

The `min_m1_space` run was made with `.venv/bin/python -m vumaj.layout.flexcell --min-m1-space 0.22 --out-dir build/flexcell/m1space` followed by the DRC command above on that GDS. The L, rail and inverter or NAND2 runs used scratch scripts that call `StdCellCanvas` and the factory directly. Those scripts are not kept.

### Run times

Each time is for one run alone on the 8-core build machine.

| Run | Time |
|---|---|
| Kit sg13g2_xor2_1, written to its own GDS | 21.7 s (main deck 7.9 s and extra deck 6.2 s inside KLayout) |
| flexcell XOR2_X1_flex | 18.5 s |
| 1 um Metal1 test cell | 17 to 18 s |
| Kit sg13g2_xor2_1 with `--mp 8` | 31.5 s |
| Drawing XOR2_X1_flex | 2.8 s |

Most of a run is the fixed cost of starting KLayout twice and loading the decks, so a small cell costs about 20 s, not the 12 s assumed in the plan. Splitting the decks with `--mp` is slower for one cell. It also only logs a table that fails and carries on, so the runner keeps the default single process.

## klayout.db back end

The klayout.db back end (`vumaj/layout/kdb.py`) draws the cell from the family's own recipe on the same measured template: rails centred on the boundary edges, the well ties and implants of the kit's cells, and transistor columns between them. XOR2_X1 is a NOR2 into an AOI21 in five gate columns (B A B A, then the NOR output), with the NMOS in one strip and the PMOS broken once before the last column. The two B gates are joined by a poly loop under the NMOS and the two A gates by one over the PMOS, so both input pins and the output lie along the row on Metal1 (A 0.84 um, B 1.215 um, Y 1.34 um long, each 0.21 um high). At wn = 0.64 um and wp = 1.00 um the cell is 8 sites wide, as wide as sg13g2_xor2_1.

You draw the cell and run the kit DRC on it with:

```
make all && .venv/bin/python -m vumaj.drc build/gds/XOR2_X1.gds
```

| Rule | Deck | Count |
|---|---|---|
| every rule of both decks | main and extra | 0 |
| Total | | 0 (DRC CLEAN, 27.0 s) |

The first drawing had one M1.b error, where the contact drop to the NOR-output gate reached 0.155 um from the output track. The drop now starts at the contact, and the cell has been clean since. signoff's `drc` and `abutment` checks agree (`signoff run signoff/vumaj.toml`).

## Choice

XOR2 uses the klayout.db back end, because flexcell's XOR2 does not pass the kit's DRC at this height without a template change, and its pins do not meet the row template's pin rule. The flexcell back end stays in the repository so that the record above can be made again.
