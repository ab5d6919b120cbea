"""c4m-flexcell layout back end"""

import argparse
import json
import sys
from pathlib import Path

import klayout.db as kdb


TEMPLATE = Path("template/sg13g2.json")
OUT_DIR = Path("build/flexcell")

# Row figures used when the measured template is absent
FALLBACK = {"height": 3.78, "grid": 0.48, "vss_rail": 0.44, "vdd_rail": 0.44, "nwell_edge": 1.75}

# Widest devices that fit flexcell's XOR2 at 3.78 um with 0.44 um rails, in um.
# flexcell does not check the width it is given, and the 0.78 um of
# c4m-pdk-ihpsg13g2's own canvas runs the NMOS into the poly rows here.
DEFAULT_SIZES = {"wn": 0.60, "wp": 0.88}

ACTIV = (1, 0)
GATPOLY = (5, 0)
BOUNDARY = (189, 4)
PIN = (8, 2)
LABEL = (8, 25)

# flexcell net names and the library's port names
PORTS = {
    "XOR2": {"i0": "A", "i1": "B", "q": "Y", "vdd": "VDD", "vss": "VSS"},
}


class FlexcellError(RuntimeError):
    pass


def row_figures(template: Path = TEMPLATE) -> tuple[dict[str, float], str]:
    """Canvas figures from the committed template, or the fallback when it is absent."""
    if not template.is_file():
        return dict(FALLBACK), f"{template} not found, fallback figures used"
    try:
        data = json.loads(template.read_text())
        figures = {
            "height": data["site"]["height"],
            "grid": data["site"]["width"],
            "vss_rail": data["rails"]["VSS"]["width"],
            "vdd_rail": data["rails"]["VDD"]["width"],
            "nwell_edge": data["NWell"]["side_lower"],
        }
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlexcellError(f"{template}: cannot read the row figures ({error!r})") from None
    for key, value in figures.items():
        if not isinstance(value, (int, float)) or value <= 0:
            raise FlexcellError(f"{template}: {key} is {value!r}, not a positive number")
    return {key: float(value) for key, value in figures.items()}, f"read from {template}"


def family_of(name: str) -> str:
    family = name.split("_")[0]
    if family not in PORTS:
        raise FlexcellError(f"{name}: the flexcell back end draws only {', '.join(PORTS)} cells")
    return family


def check_sizes(name: str, sizes: dict | None) -> dict[str, float]:
    merged = dict(DEFAULT_SIZES)
    for key, value in (sizes or {}).items():
        if key not in DEFAULT_SIZES:
            raise FlexcellError(f"{name}: size {key!r} is not a flexcell knob (known: {', '.join(DEFAULT_SIZES)})")
        if not isinstance(value, (int, float)) or value <= 0:
            raise FlexcellError(f"{name}: size {key} = {value!r} is not a positive width in um")
        merged[key] = float(value)
    return merged


def make_canvas(figures: dict[str, float], sizes: dict[str, float], min_m1_space: float | None = None):
    from c4m.flexcell import StdCellCanvas
    from c4m.pdk import ihpsg13g2 as pdk
    from c4m.pdk.ihpsg13g2 import stdcell

    return StdCellCanvas(
        tech=pdk.tech,
        nmos=stdcell._nmos, nmos_min_w=sizes["wn"],
        pmos=stdcell._pmos, pmos_min_w=sizes["wp"],
        cell_height=figures["height"], cell_horplacement_grid=figures["grid"],
        m1_vssrail_width=figures["vss_rail"], m1_vddrail_width=figures["vdd_rail"],
        well_edge_height=figures["nwell_edge"],
        min_m1_space=min_m1_space,
    )


def build_cell(family: str, canvas):
    from c4m.flexcell import StdCellFactory
    from c4m.pdk import ihpsg13g2 as pdk
    from pdkmaster.design import library

    lib = library.RoutingGaugeLibrary(name="vumaj_flexcell", tech=pdk.tech, routinggauge=canvas.routinggauge)
    factory = StdCellFactory(lib=lib, cktfab=pdk.cktfab, layoutfab=pdk.layoutfab, canvas=canvas)
    if family == "XOR2":
        return factory.xor(inverted=False, drive=0)
    raise FlexcellError(f"{family}: no flexcell cell for this family")


def export(cell, name: str, ports: dict[str, str]) -> kdb.Layout:
    from c4m.pdk import ihpsg13g2 as pdk
    from pdkmaster.io.klayout import export2db, merge

    boundary = cell.layout.boundary
    if boundary is None:
        raise FlexcellError(f"{name}: flexcell gave no cell boundary")
    merge(cell)
    layout = export2db(
        cell, gds_layers=pdk.gds_layers, textgds_layers=pdk.textgds_layers, add_pin_label=True,
    )
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise FlexcellError(f"{name}: export gave {len(tops)} top cells")
    top = tops[0]
    top.name = name

    # Add prBoundary on 189/4 here. pdkmaster exports no boundary, and
    # c4m-pdk-ihpsg13g2 maps prBoundary to 189/0, which is not the kit's.
    top.shapes(layout.layer(*BOUNDARY)).insert(
        kdb.DBox(boundary.left, boundary.bottom, boundary.right, boundary.top)
    )

    # Rename the pin labels to the library's port names
    found = set()
    label_layer = layout.find_layer(*LABEL)
    if label_layer is None:
        raise FlexcellError(f"{name}: export wrote no labels on {LABEL[0]}/{LABEL[1]}")
    texts = [shape for shape in top.shapes(label_layer).each() if shape.is_text()]
    for shape in texts:
        if shape.text_string not in ports:
            raise FlexcellError(f"{name}: unexpected label {shape.text_string!r}")
        found.add(shape.text_string)
        shape.text_string = ports[shape.text_string]
    missing = sorted(set(ports) - found)
    if missing:
        raise FlexcellError(f"{name}: no label for net(s) {', '.join(missing)}")
    if layout.find_layer(*PIN) is None:
        raise FlexcellError(f"{name}: export wrote no pin shapes on {PIN[0]}/{PIN[1]}")
    return layout


def count_gates(layout: kdb.Layout) -> int:
    top = layout.top_cell()
    regions = []
    for layer in (ACTIV, GATPOLY):
        index = layout.find_layer(*layer)
        regions.append(kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)))
    return (regions[0] & regions[1]).merged().count()


def count_transistors(cell) -> int:
    from pdkmaster.technology import primitive

    return sum(
        1 for instance in cell.circuit.instances
        if isinstance(getattr(instance, "prim", None), primitive.MOSFET)
    )


def draw(name: str, sizes: dict | None = None, out_dir: Path | str = OUT_DIR,
         min_m1_space: float | None = None, template: Path = TEMPLATE) -> Path:
    """Draw one cell with c4m-flexcell and write it to out_dir/name.gds."""
    family = family_of(name)
    widths = check_sizes(name, sizes)
    figures, source = row_figures(template)
    print(f"flexcell: drawing {name} (row figures {source})", file=sys.stderr, flush=True)

    try:
        canvas = make_canvas(figures, widths, min_m1_space)
        cell = build_cell(family, canvas)
        layout = export(cell, name, PORTS[family])
    except (ValueError, AssertionError, NotImplementedError) as error:
        raise FlexcellError(f"{name}: flexcell cannot draw it ({type(error).__name__}: {error})") from None

    # Check that no device ran into a poly row, which would merge or add gates
    gates = count_gates(layout)
    transistors = count_transistors(cell)
    if gates != transistors:
        raise FlexcellError(
            f"{name}: {gates} gate regions for {transistors} transistors at wn {widths['wn']} um, "
            f"wp {widths['wp']} um, so a device overlaps a poly row"
        )

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{name}.gds"
    layout.write(str(path))
    return path


def write_lef(gds: Path, name: str) -> Path:
    """Write name.lef beside the GDS: the outline and each port's pin shapes, for placing the cell in a DRC run.

    The library's LEF writer traces nets through diffusion, and flexcell's tap Activ merges with the
    transistors at this rail width, so it finds every port shorted. This abstract takes the pin shapes
    on 8/2 under each label instead and writes no obstruction.
    """
    from vumaj import lef

    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(name)
    if top is None:
        raise FlexcellError(f"{gds}: no top cell {name}")
    boundary = kdb.Region(top.shapes(layout.layer(*BOUNDARY))).bbox()
    if boundary.empty():
        raise FlexcellError(f"{gds}: {name} has no prBoundary")
    macro = lef.Macro(name, "CoreSite", boundary.width(), boundary.height())
    pins = kdb.Region(top.shapes(layout.layer(*PIN))).merged()

    # Take the pin shape under each port label
    labels = [shape.text for shape in top.shapes(layout.layer(*LABEL)).each() if shape.is_text()]
    for port in PORTS[family_of(name)].values():
        points = [kdb.Point(text.x, text.y) for text in labels if text.string == port]
        boxes = [polygon.bbox() for polygon in pins.each() if any(polygon.inside(point) for point in points)]
        if not boxes:
            raise FlexcellError(f"{gds}: no pin shape under the label {port}")
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(port, "SIGNAL")
        direction = "OUTPUT" if port == "Y" else "INPUT" if use == "SIGNAL" else "INOUT"
        macro.pins.append(lef.Pin(port, direction, use, boxes))
    path = Path(gds).with_suffix(".lef")
    body = lef.library_text([macro], Path(gds).parent).split("\n", 1)[1]
    path.write_text(f"# vumaj/layout/flexcell.py: outline and pin shapes of {name} from its GDS; do not edit\n{body}")
    return path


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m vumaj.layout.flexcell", description="Draw a cell with c4m-flexcell.")
    parser.add_argument("name", nargs="?", default="XOR2_X1_flex")
    parser.add_argument("--out-dir", type=Path, default=OUT_DIR)
    parser.add_argument("--wn", type=float, help=f"NMOS width in um (default {DEFAULT_SIZES['wn']})")
    parser.add_argument("--wp", type=float, help=f"PMOS width in um (default {DEFAULT_SIZES['wp']})")
    parser.add_argument("--min-m1-space", type=float, help="the canvas's global Metal1 space in um")
    args = parser.parse_args(argv)

    sizes = {key: value for key, value in (("wn", args.wn), ("wp", args.wp)) if value is not None}
    try:
        path = draw(args.name, sizes, args.out_dir, min_m1_space=args.min_m1_space)
        abstract = write_lef(path, args.name)
    except FlexcellError as error:
        print(f"flexcell: error: {error}", file=sys.stderr)
        return 2
    print(path)
    print(abstract)
    return 0


if __name__ == "__main__":
    sys.exit(main())
