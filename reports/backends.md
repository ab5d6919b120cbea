# Layout back ends in the kit DRC

## c4m-flexcell back end

The flexcell back end draws flexcell's own XOR2 (the `_Xor2` class of c4m-flexcell 0.4.7, `xor2_x0`) on a `StdCellCanvas` built the way c4m-pdk-ihpsg13g2 0.1.3 builds its own, with the same technology, the `sg13g2_lv_nmos` and `sg13g2_lv_pmos` devices and L = 0.13 um. Only the row figures differ. They are read from the measured row template: cell height 3.78 um, placement grid 0.48 um, VSS and VDD rails 0.44 um, and the NWell edge at 1.75 um. The cell is exported through pdkmaster's KLayout export as `XOR2_X1_flex`, 3.84 um wide (8 sites), with prBoundary added on 189/4 and the port labels renamed to the library's names.

The XOR2 has 12 transistors (two input inverters and four transmission-gate pairs), every one drawn at the canvas's minimum width, so the back end has two size knobs: `wn` and `wp`, which set those widths for all NMOS and all PMOS devices. The defaults are 0.60 um and 0.88 um, the widest that fit between flexcell's rails and poly rows at this height. flexcell does not check a width against that room. With c4m-pdk-ihpsg13g2's own 0.78 um the NMOS runs into the poly rows and 11 gate regions remain for 12 transistors, so the back end counts the gates and refuses such a drawing.

| Layer | What flexcell writes |
|---|---|
| Metal1 pin (8/2) | one shape per port, the rails included |
| Metal1 label (8/25) | one label per pin shape at its centre, written as i0, i1, q, vdd, vss and renamed to A, B, Y, VDD, VSS |
| prBoundary | not written, because pdkmaster exports no boundary and c4m-pdk-ihpsg13g2 maps prBoundary to 189/0; the back end adds the cell boundary on 189/4 |

You draw the cell, with its outline and pin shapes in a LEF beside it, and run signoff's DRC on it with:

```
.venv/bin/python -m vumaj.layout.flexcell XOR2_X1_flex --out-dir build/flexcell
signoff run signoff/flexcell.toml --only drc
```

`signoff/flexcell.toml` includes the locked limits and lists `XOR2_X1_flex` from `build/flexcell/`. signoff places the cell between taps by its LEF outline and runs the kit's KLayout deck on it. The table below is what that run reports, one item per rule, in the order of its report. signoff gives each rule and its count but not the deck that the rule comes from.

| Rule | Count | Meaning, as the deck words it |
|---|---|---|
| Gat.c | 12 | GatPoly extension over Activ (end cap) 0.18 um |
| pSD.i | 6 | pSD enclosure of PFET gate not inside ThickGateOx 0.30 um |
| Cnt.f | 4 | Cont on Activ space to GatPoly 0.11 um |
| Cnt.j | 10 | Cont on GatPoly over Activ is not allowed |
| CntB.a | 8 | ContBar width 0.16 um |
| CntB.a1 | 4 | ContBar length 0.34 um |
| CntB.b2 | 14 | ContBar space to Cont 0.22 um |
| CntB.f | 4 | ContBar on Activ space to GatPoly 0.11 um |
| M1.c1 | 4 | Metal1 end-cap enclosure of Cont 0.05 um |
| LU.a | 1 | P+Activ inside NWell within 20 um of an nSD-NWell tie |
| Gat.d | 2 | GatPoly space to Activ 0.07 um |
| Cnt.d | 2 | GatPoly enclosure of Cont 0.07 um |
| Cnt.g1 | 3 | pSD space to Cont on nSD-Activ 0.09 um |
| CntB.h1 | 4 | Metal1 enclosure of ContBar 0.05 um |
| M1.b | 4 | Metal1 space or notch 0.18 um |
| Total | 82 | 15 rules, drc check 6.5 s |

Of the errors the plan expected, M1.b, Cnt.d, Cnt.g1, CntB.h1 and Gat.d are seen. M1.e and Cnt.g2 are not seen at the default widths, but they appear at narrower widths (see below).

The errors do not come from old rule values. For every rule above that c4m-pdk-ihpsg13g2 0.1.3 carries (M1.b, M1.e, Cnt.d, Cnt.f, Gat.c, Gat.d, pSD.i, pSD.j), its value equals the kit's. It carries no Cnt.g1, Cnt.g2 or contact-bar rules at all. They come from the 0.44 um rails. flexcell places its well-tap strip (Activ 0.105 to 0.405 um) and the rail-side source contacts of the transistors both under the rail, and it expects a rail wide enough to hold both (its own canvas uses 1.12 um). At 0.44 um the tap and the transistor Activ merge into one shape, the gates run on over the tap, contacts overlap into contact bars, and the tap's pSD reaches into the NMOS. The same drawing code on c4m-pdk-ihpsg13g2's own canvas (5.31 um height, 0.80 um grid, 1.12 um rails, 0.78 um widths) was reported DRC clean for xor2_x0, inv_x1 and nand2_x1 by the project's former DRC runner. That run used scratch scripts that are not kept, so it cannot be made again with the kept code.

Because the tap and the transistors share one piece of Activ, every port of the flexcell cell lies on one net when nets are traced through diffusion. The library's LEF writer refuses such a cell, so the flexcell back end writes its own small LEF with the outline and the pin shape under each label, which is all that signoff's DRC needs to place the cell.

The figures of the template are also not met in two places. flexcell puts each rail wholly inside the boundary (0 to 0.44 um and 3.34 to 3.78 um), whereas the kit centres its rails on the boundary edges. Its signal pins are vertical Metal1 strips 0.21 um wide (A at x = 0.54 to 0.75 um), short of the 0.42 um plus a Via1 landing along the row that the row template requires.

### Settings tried

No setting that c4m-pdk-ihpsg13g2 or the canvas accepts gave a clean cell while keeping the template. The package takes no rule values as arguments, because its technology class fixes them. The only rule value that the canvas takes is `min_m1_space`. The kit's deck and rules were left unchanged in every run.

The first five rows are made again with the kept code. Each draws the cell into its own folder and runs signoff's DRC on that folder, for example:

```
.venv/bin/python -m vumaj.layout.flexcell XOR2_X1_flex --out-dir build/flexcell/w050 --wn 0.50 --wp 0.70
signoff run signoff/flexcell.toml --only drc -D folder=build/flexcell/w050
```

| Setting (template canvas unless stated) | Result |
|---|---|
| wn 0.60, wp 0.88 (default) | 82 violations in 15 rules (table above) |
| `--wn 0.50 --wp 0.70` | 89 violations in 16 rules, adds M1.e 1 and raises Gat.d to 8 |
| `--wn 0.42 --wp 0.42` | 95 violations in 17 rules, adds M1.e 1 and Cnt.g2 3, raises M1.b to 7 and Gat.d to 8 |
| `--wn 0.78 --wp 0.78` (the package's own widths) | refused by the back end before DRC: 11 gate regions for 12 transistors, because the NMOS runs into the poly rows |
| `--min-m1-space 0.22` (the M1.e value) | 84 violations in 16 rules, M1.b stays at 4 and Cnt.e 2 is added |
| `--min-m1-space 0.30` | flexcell stops with "Not enough height for fitting one row", so no DRC runs |
| L 0.15 um | 89 violations, adding CntB.d, CntB.j and M1.e, in a run of the former DRC runner; not made again, because the back end has no length setting and the scratch script is not kept |
| rails 0.60, 0.70, 0.80 or 0.90 um at 3.78 um height (outside the template) | flexcell stopped with "Not enough height for fitting one row"; not made again, because the back end reads the rails from the template and the scratch script is not kept |
| flexcell inv_x1 and nand2_x1 on the template canvas | 24 and 36 violations in the same rule families, in runs of the former DRC runner; not made again, because the back end draws only XOR2 and the scratch script is not kept |

### Run times

Each time is for one run alone on the 8-core build machine.

| Run | Time |
|---|---|
| `signoff run signoff/flexcell.toml --only drc` on XOR2_X1_flex | 7.1 s in all, of which the drc check reports 6.5 s |
| `signoff run signoff/vumaj.toml --only drc` on XOR2_X1 | 7.3 s in all, of which the drc check reports 6 s |
| Drawing XOR2_X1_flex and its LEF | 1.7 s |

## klayout.db back end

The klayout.db back end (`vumaj/layout/kdb.py`) draws the cell from the family's own recipe on the same measured template: rails centred on the boundary edges, the well ties and implants of the kit's cells, and transistor columns between them. XOR2_X1 is a NOR2 into an AOI21 in five gate columns (B A B A, then the NOR output), with the NMOS in one strip and the PMOS broken once before the last column. The NOR2 and the AOI21 have widths of their own, so each diffusion strip steps in the contact the two stages share. No poly runs round the diffusion. The B pin runs on a Metal1 track just above the NMOS and the A pin on one above it, and the node between the stages crosses the cell on a track over the PMOS, whose contacts start above it. The output gate jogs at the B track from its NMOS column to its PMOS column past the break. All three signal pins lie along the row on Metal1, 0.21 um high. The NMOS can be as wide as the template's band (0.96 um) and the PMOS likewise (1.24 um), as long as the gate contacts between them keep their distance to both. Every point of the family's grid is 8 sites wide, as wide as sg13g2_xor2_1.

You draw the cell and run signoff's DRC on it with:

```
make
signoff run signoff/vumaj.toml --only drc
```

The drc check reports no violation for XOR2_X1, and the abutment check of a whole `signoff run signoff/vumaj.toml` reports none on its side-by-side junctions.

## Choice

XOR2 uses the klayout.db back end, because flexcell's XOR2 does not pass the kit's DRC at this height without a template change, and its pins do not meet the row template's pin rule. The flexcell back end stays in the repository so that the record above can be made again.
