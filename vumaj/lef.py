# LEF view from the cell GDS

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from vumaj import template as row_template
from vumaj.cells import shown
from vumaj.files import write_atomic
from vumaj.layout.kdb import PIN_SIDE

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_GDS_DIR = ROOT / "build" / "gds"
DEFAULT_TEMPLATE = ROOT / "build" / "template" / "sg13g2.json"
DEFAULT_OUT = ROOT / "build" / "views" / "vumaj.lef"

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
LAYER_KEYS = ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.text", "prBoundary")
DBU = 0.001


class LefError(Exception):
    pass


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    boxes: list
    gate_area: int = 0     # nm^2
    diff_area: int = 0     # nm^2


@dataclass
class Macro:
    name: str
    site: str
    width: int             # nm
    height: int            # nm
    pins: list = field(default_factory=list)
    obstruction: list = field(default_factory=list)


def microns(value):
    """Exact decimal of a length in nm, as um."""
    sign = "-" if value < 0 else ""
    whole, fraction = divmod(abs(int(value)), 1000)
    text = f"{sign}{whole}.{fraction:03d}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def square_microns(value):
    """Exact decimal of an area in nm^2, as um^2."""
    whole, fraction = divmod(int(value), 10**6)
    return f"{whole}.{fraction:06d}".rstrip("0").rstrip(".")


def layer_numbers(template_path):
    try:
        template = row_template.load(template_path)
        layers, site = template["layers"], template["site"]["name"]
    except row_template.TemplateError as error:
        raise LefError(str(error)) from None
    except (KeyError, TypeError):
        raise LefError(f"template {template_path}: has no layers or site") from None
    missing = [key for key in LAYER_KEYS if key not in layers]
    if missing:
        raise LefError(f"template {template_path}: layers {', '.join(missing)} are missing")
    return {key: tuple(layers[key]) for key in LAYER_KEYS}, site


def read_layout(path, name):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"GDS {path}: file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"GDS {path}: cannot be read as a layout ({error})") from None
    if abs(layout.dbu - DBU) > 1e-12:
        raise LefError(f"GDS {path}: database unit is {layout.dbu} um, not {DBU} um")
    if not layout.has_cell(name):
        raise LefError(f"GDS {path}: has no top cell {name}")
    top = layout.cell(name)
    if top.parent_cells() != 0:
        raise LefError(f"GDS {path}: cell {name} is placed inside another cell, so it is not a top cell")
    top.flatten(True)
    return layout, top


def boxes_of(region, path, what):
    """Rectangles that tile a merged region, left to right and bottom to top."""
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise LefError(f"GDS {path}: {what} Metal1 near {piece.bbox()} is not Manhattan")
            boxes.append(piece.bbox())

    # Join strips stacked in one column
    joined = []
    for box in sorted(boxes, key=lambda box: (box.left, box.right, box.bottom)):
        last = joined[-1] if joined else None
        if last and (last.left, last.right, last.top) == (box.left, box.right, box.bottom):
            joined[-1] = db.Box(last.left, last.bottom, last.right, box.top)
        else:
            joined.append(box)
    return sorted(joined, key=lambda box: (box.left, box.bottom, box.right, box.top))


def read_macro(path, name, ports, inputs, outputs, layers, site="CoreSite"):
    """One macro from its GDS alone, with ports given in the order they are written."""
    path = Path(path)
    for supply in SUPPLIES:
        if supply not in ports:
            raise LefError(f"cell {name}: has no {supply} port")
    for port in ports:
        if port not in inputs and port not in outputs and port not in SUPPLIES:
            raise LefError(f"cell {name}: port {port} is neither an input, an output nor a supply")

    layout, top = read_layout(path, name)
    index = {key: layout.layer(*numbers) for key, numbers in layers.items()}

    # Read the size from the boundary
    boundary = db.Region(top.shapes(index["prBoundary"])).merged()
    if boundary.is_empty():
        raise LefError(f"GDS {path}: cell {name} has no prBoundary {layers['prBoundary']}")
    if boundary.count() != 1 or not boundary[0].is_box() or boundary.bbox().p1 != db.Point(0, 0):
        raise LefError(f"GDS {path}: prBoundary of {name} is not one rectangle with its lower left corner at 0 0 "
                       f"(found {boundary.bbox()} in {boundary.count()} pieces)")
    macro = Macro(name, site, boundary.bbox().width(), boundary.bbox().height())

    # Trace nets through contacts, poly and source/drain diffusion
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metal = extractor.make_layer(index["Metal1"], "Metal1")
    contact = extractor.make_layer(index["Cont"], "Cont")
    poly = extractor.make_layer(index["GatPoly"], "GatPoly")
    active = extractor.make_layer(index["Activ"], "Activ")
    diffusion = active - poly
    extractor.register(diffusion, "diffusion")
    for layer in (metal, contact, poly, diffusion):
        extractor.connect(layer)
    extractor.connect(metal, contact)
    extractor.connect(contact, poly)
    extractor.connect(contact, diffusion)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(name)

    active_region = db.Region(top.shapes(index["Activ"])).merged()
    nets = []
    if circuit is not None:
        for net in circuit.each_net():
            net_metal = extractor.shapes_of_net(net, metal, True).merged()
            if not net_metal.is_empty():
                nets.append((net, net_metal))

    # Find the net under each port label
    labels = {}
    for shape in top.shapes(index["Metal1.text"]).each():
        if shape.is_text() and shape.text.string in ports:
            labels.setdefault(shape.text.string, []).append(db.Point(shape.text.x, shape.text.y))
    port_nets = {}
    for port in ports:
        if port not in labels:
            raise LefError(f"GDS {path}: cell {name} has no label for port {port} on Metal1.text {layers['Metal1.text']}")
        found = set()
        for point in labels[port]:
            hits = [position for position, (_, net_metal) in enumerate(nets)
                    if any(polygon.inside(point) for polygon in net_metal.each())]
            if not hits:
                raise LefError(f"GDS {path}: label {port} at {microns(point.x)} {microns(point.y)} is on no Metal1")
            found.update(hits)
        if len(found) > 1:
            raise LefError(f"GDS {path}: labels of port {port} lie on {len(found)} unconnected Metal1 nets")
        port_nets[port] = found.pop()

    # Reject shorted ports
    owners = {}
    for port in ports:
        owners.setdefault(port_nets[port], []).append(port)
    for shorted in owners.values():
        if len(shorted) > 1:
            raise LefError(f"GDS {path}: ports {' and '.join(shorted)} are shorted, their labels lie on one net")

    # Collect pins with their antenna areas
    pin_metal = db.Region()
    for port in ports:
        net, net_metal = nets[port_nets[port]]
        pin_metal += net_metal
        if port in SUPPLIES:
            macro.pins.append(Pin(port, "INOUT", SUPPLIES[port], boxes_of(net_metal, path, port)))
            continue
        gate = (extractor.shapes_of_net(net, poly, True) & active_region).area()
        diff = extractor.shapes_of_net(net, diffusion, True).area()
        direction = "INPUT" if port in inputs else "OUTPUT"
        macro.pins.append(Pin(port, direction, "SIGNAL", boxes_of(net_metal, path, port), gate, diff))

    # Keep every other Metal1 as obstruction
    all_metal = db.Region(top.shapes(index["Metal1"])).merged()
    macro.obstruction = boxes_of(all_metal - pin_metal, path, "obstruction")
    return macro


def rectangles(boxes, indent):
    return [f"{indent}RECT {microns(box.left)} {microns(box.bottom)} {microns(box.right)} {microns(box.top)} ;"
            for box in boxes]


def macro_text(macro):
    lines = [
        f"MACRO {macro.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {macro.name} 0 0 ;",
        f"  SIZE {microns(macro.width)} BY {microns(macro.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {macro.site} ;",
    ]
    for pin in macro.pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        if pin.use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        if pin.diff_area:
            lines.append(f"    ANTENNADIFFAREA {square_microns(pin.diff_area)} LAYER Metal1 ;")
        if pin.gate_area:
            lines += ["    ANTENNAMODEL OXIDE1 ;",
                      f"      ANTENNAGATEAREA {square_microns(pin.gate_area)} LAYER Metal1 ;"]
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += rectangles(pin.boxes, "        ")
        lines += ["    END", f"  END {pin.name}"]
    if macro.obstruction:
        lines += ["  OBS", "    LAYER Metal1 ;"]
        lines += rectangles(macro.obstruction, "      ")
        lines.append("  END")
    lines.append(f"END {macro.name}")
    return "\n".join(lines) + "\n"


def library_text(macros, gds_dir):
    parts = [
        f"# vumaj/lef.py from the cell GDS in {shown(gds_dir)}; do not edit\n",
        "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n",
    ]
    parts += [macro_text(macro) for macro in sorted(macros, key=lambda macro: macro.name)]
    parts.append("END LIBRARY\n")
    return "\n".join(parts)


def check_sides(macro):
    """Refuse signal pin metal that comes nearer a cell side than PIN_SIDE."""
    for pin in macro.pins:
        if pin.use != "SIGNAL":
            continue
        for box in pin.boxes:
            gap = min(box.left, macro.width - box.right)
            if gap < PIN_SIDE:
                side = "left" if box.left < macro.width - box.right else "right"
                raise LefError(f"cell {macro.name}: pin {pin.name} has Metal1 {microns(gap)} um from the {side} side "
                               f"at {microns(box.bottom)} to {microns(box.top)} um, less than {microns(PIN_SIDE)} um, "
                               f"so a Via1 landing on it can come within M1.b of a neighbour")


def write(cells, gds_dir=DEFAULT_GDS_DIR, out_path=DEFAULT_OUT, template_path=DEFAULT_TEMPLATE):
    """Write one LEF for the cells, each read from GDS_DIR/NAME.gds."""
    layers, site = layer_numbers(template_path)
    macros = []
    for cell in sorted(cells, key=lambda cell: cell.name):
        family = cell.family
        gds = Path(gds_dir) / f"{cell.name}.gds"
        macro = read_macro(gds, cell.name, list(family.PORTS), list(family.INPUTS), list(family.OUTPUTS), layers, site)
        check_sides(macro)
        macros.append(macro)
    text = library_text(macros, gds_dir)
    return write_atomic(out_path, text)


def main(argv=None):
    from vumaj import cells as library

    parser = argparse.ArgumentParser(prog="python -m vumaj.lef", description="Write the library LEF from the cell GDS.")
    parser.add_argument("--out", default=str(DEFAULT_OUT), help="output LEF (default build/views/vumaj.lef)")
    parser.add_argument("--gds-dir", default=str(DEFAULT_GDS_DIR), help="folder of CELL.gds (default build/gds)")
    parser.add_argument("--template", default=str(DEFAULT_TEMPLATE),
                        help="row template JSON (default build/template/sg13g2.json)")
    arguments = parser.parse_args(argv)

    try:
        cells = library.library()
        path = write(cells, arguments.gds_dir, arguments.out, arguments.template)
    except (LefError, library.CellError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    print(f"lef: {len(cells)} cells written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
