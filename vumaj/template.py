"""Row template from the kit cells."""

import argparse
import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

from vumaj.files import write_atomic

GENERATOR = (
    "vumaj/template.py from the kit's sg13g2_stdcell GDS and LEF, "
    "its KLayout layer properties and the flow's make_tracks.tcl"
)

DEFAULT_OUT = Path("build/template/sg13g2.json")

REFERENCE_CELLS = (
    "sg13g2_inv_1",
    "sg13g2_nand2_1",
    "sg13g2_nor2_1",
    "sg13g2_xor2_1",
    "sg13g2_xnor2_1",
    "sg13g2_o21ai_1",
    "sg13g2_a21oi_1",
)

SITE = "CoreSite"

# Template keys and their names in the layer properties file
LAYER_NAMES = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing",
    "Metal1.pin": "Metal1.pin",
    "Metal1.text": "Metal1.text",
    "Via1": "Via1.drawing",
    "Metal2": "Metal2.drawing",
    "pSD": "pSD.drawing",
    "NWell": "NWell.drawing",
    "prBoundary": "prBoundary.boundary",
}

TRACK_LAYERS = ("Metal1", "Metal2")
TRACK_OPTIONS = ("x_offset", "x_pitch", "y_offset", "y_pitch")

# Width of the strip at each cell side where NWell is read, in um
SIDE_STRIP = 0.01

# Far enough past any cell to act as infinity, in database units
FAR = 10**7


class TemplateError(Exception):
    pass


def default_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    flow_home = os.environ.get("FLOW_HOME")
    if not pdk_root:
        raise TemplateError("PDK_ROOT is not set, so the kit cannot be found")
    if not flow_home:
        raise TemplateError("FLOW_HOME is not set, so make_tracks.tcl cannot be found")
    kit = Path(pdk_root) / "ihp-sg13g2"
    return {
        "gds": kit / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
        "lef": kit / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
        "layers": kit / "libs.tech/klayout/tech/sg13g2.lyp",
        "tracks": Path(flow_home) / "platforms/ihp-sg13g2/make_tracks.tcl",
    }


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"{what} {path}: file not found")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TemplateError(f"{what} {path}: cannot be read ({error})") from None


def parse_number(text, source, context):
    try:
        value = float(text)
    except ValueError:
        raise TemplateError(f"{source}: {context}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TemplateError(f"{source}: {context}: '{text}' is not a finite number")
    return value


def read_site(path, site=SITE):
    text = read_text(path, "LEF")
    block = re.search(
        rf"^\s*SITE\s+{re.escape(site)}\s*$(.*?)^\s*END\s+{re.escape(site)}\s*$",
        text,
        re.MULTILINE | re.DOTALL,
    )
    if not block:
        raise TemplateError(f"LEF {path}: no SITE {site} definition")
    body = block.group(1)

    # Read size, symmetry and class
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.MULTILINE)
    symmetry = re.search(r"^\s*SYMMETRY\s+([^;]*);", body, re.MULTILINE)
    site_class = re.search(r"^\s*CLASS\s+(\S+)\s*;", body, re.MULTILINE)
    if not size:
        raise TemplateError(f"LEF {path}: SITE {site} has no SIZE line")
    if not symmetry or not symmetry.group(1).split():
        raise TemplateError(f"LEF {path}: SITE {site} has no SYMMETRY line")
    width = parse_number(size.group(1), f"LEF {path}", f"SITE {site} SIZE width")
    height = parse_number(size.group(2), f"LEF {path}", f"SITE {site} SIZE height")
    if width <= 0 or height <= 0:
        raise TemplateError(f"LEF {path}: SITE {site} SIZE {width} BY {height} is not positive")
    return {
        "class": site_class.group(1) if site_class else None,
        "height": round(height, 3),
        "name": site,
        "symmetry": " ".join(symmetry.group(1).split()),
        "width": round(width, 3),
    }


def read_tracks(path):
    text = read_text(path, "track file")
    tracks = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"line {number} '{line.strip()}'"
        if words[0] != "make_tracks" or len(words) != 2 + 2 * len(TRACK_OPTIONS):
            raise TemplateError(f"track file {path}: {where} is not a make_tracks line with four options")
        layer = words[1]
        options = {}
        for flag, value in zip(words[2::2], words[3::2]):
            name = flag.lstrip("-")
            if not flag.startswith("-") or name not in TRACK_OPTIONS or name in options:
                raise TemplateError(f"track file {path}: {where} has an unexpected option '{flag}'")
            options[name] = parse_number(value, f"track file {path}", where)
        if options["x_pitch"] <= 0 or options["y_pitch"] <= 0:
            raise TemplateError(f"track file {path}: {where} has a pitch that is not positive")
        if layer in tracks:
            raise TemplateError(f"track file {path}: {where} repeats layer {layer}")
        tracks[layer] = {name: round(value, 3) for name, value in options.items()}

    missing = [layer for layer in TRACK_LAYERS if layer not in tracks]
    if missing:
        raise TemplateError(f"track file {path}: no make_tracks line for {', '.join(missing)}")
    return {layer: tracks[layer] for layer in TRACK_LAYERS}


def read_layers(path):
    path = Path(path)
    text = read_text(path, "layer properties")
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise TemplateError(f"layer properties {path}: not valid XML ({error})") from None

    # Collect name to layer/datatype
    found = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source)
        if not name or not match:
            continue
        pair = [int(match.group(1)), int(match.group(2))]
        if name in found and found[name] != pair:
            raise TemplateError(f"layer properties {path}: {name} is given as both {found[name]} and {pair}")
        found[name] = pair

    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in found:
            raise TemplateError(f"layer properties {path}: no layer named {name}")
        layers[key] = found[name]
    return layers


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"GDS {path}: file not found")
    if not os.access(path, os.R_OK):
        raise TemplateError(f"GDS {path}: file cannot be read")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TemplateError(f"GDS {path}: cannot be read as a layout ({error})") from None
    if layout.cells() == 0:
        raise TemplateError(f"GDS {path}: contains no cells")
    return layout


class Cell:
    """One kit cell with its merged layers in database units."""

    def __init__(self, layout, name, layers, path):
        self.name = name
        self.path = path
        self.layout = layout
        self.layers = layers
        self.cell = layout.cell(name)
        self.cache = {}

        boundary = self.region("prBoundary")
        if boundary.count() != 1 or not boundary[0].is_box():
            raise TemplateError(f"GDS {path}: cell {name} has no single rectangle on prBoundary {layers['prBoundary']}")
        self.box = boundary.bbox()
        self.width = self.box.width()
        self.height = self.box.height()

    def index(self, key):
        layer, datatype = self.layers[key]
        return self.layout.find_layer(layer, datatype)

    def region(self, key, required=True):
        if key not in self.cache:
            index = self.index(key)
            if index is None:
                region = db.Region()
            else:
                region = db.Region(self.cell.begin_shapes_rec(index)).merged()
            self.cache[key] = region
        region = self.cache[key]
        if required and region.is_empty():
            raise TemplateError(f"GDS {self.path}: cell {self.name} has no shapes on {key} {self.layers[key]}")
        return region

    def texts(self, key):
        index = self.index(key)
        found = []
        if index is not None:
            shapes = self.cell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    text = shape.text.transformed(shapes.trans())
                    found.append((text.string, text.trans.disp))
                shapes.next()
        if not found:
            raise TemplateError(f"GDS {self.path}: cell {self.name} has no labels on {key} {self.layers[key]}")
        return found


def band(lower, upper):
    return db.Region(db.Box(-FAR, lower, FAR, upper))


def line_region(y):
    return db.Region(db.Box(-FAR, y - 1, FAR, y + 1))


def pieces_on(region, y):
    return [polygon for polygon in region.each() if not (db.Region(polygon) & line_region(y)).is_empty()]


class Units:
    def __init__(self, dbu):
        self.dbu = dbu

    def um(self, value):
        return round(value * self.dbu, 3) + 0.0

    def dbu_of(self, value):
        return int(round(value / self.dbu))


def check_shared(figures_by_cell):
    """Stop on the first figure that a reference cell does not share with the first one."""
    first_cell, first = next(iter(figures_by_cell.items()))
    for cell, figures in figures_by_cell.items():
        for figure, value in figures.items():
            if value != first[figure]:
                raise TemplateError(
                    f"reference cells disagree on {figure}: {first_cell} has {first[figure]}, {cell} has {value}"
                )


def pick_range(values):
    """Least and greatest of (value, cell) pairs, the first cell winning a tie."""
    least = min(values, key=lambda pair: pair[0])
    greatest = max(values, key=lambda pair: pair[0])
    return {
        "greatest": greatest[0],
        "greatest_cell": greatest[1],
        "least": least[0],
        "least_cell": least[1],
    }


def box_of(polygon, cell, what):
    if not polygon.is_box():
        raise TemplateError(f"GDS {cell.path}: cell {cell.name}: {what} is not a rectangle ({polygon})")
    return polygon.bbox()


def measure_reference(cell, units):
    figures = {}

    # Check the pin and boundary layers are present
    for key in ("Metal1", "Metal1.pin", "prBoundary"):
        cell.region(key)
    labels = cell.texts("Metal1.text")

    # Read the rails from the labelled pin shapes
    pins = cell.region("Metal1.pin")
    rails = {}
    for net in ("VDD", "VSS"):
        points = [point for text, point in labels if text == net]
        if not points:
            raise TemplateError(f"GDS {cell.path}: cell {cell.name} has no {net} label on Metal1.text {cell.layers['Metal1.text']}")
        shapes = [polygon for polygon in pins.each() if polygon.inside(points[0])]
        if len(shapes) != 1:
            raise TemplateError(f"GDS {cell.path}: cell {cell.name}: {net} label at {points[0]} is not on one Metal1.pin shape")
        box = box_of(shapes[0], cell, f"{net} pin")
        rails[net] = box
        figures[f"rails.{net}.width"] = units.um(box.height())
        figures[f"rails.{net}.centre_y"] = units.um((box.bottom + box.top) / 2)
        figures[f"rails.{net}.overhang.left"] = units.um(-box.left)
        figures[f"rails.{net}.overhang.right"] = units.um(box.right - cell.width)
    vss_y = (rails["VSS"].bottom + rails["VSS"].top) // 2
    vdd_y = (rails["VDD"].bottom + rails["VDD"].top) // 2

    # Split pSD into the tap strip and the PMOS implant
    psd = cell.region("pSD")
    if psd.count() != 2:
        raise TemplateError(f"GDS {cell.path}: cell {cell.name} has {psd.count()} pSD shapes, expected a tap strip and a PMOS implant")
    taps = pieces_on(psd, vss_y)
    if len(taps) != 1:
        raise TemplateError(f"GDS {cell.path}: cell {cell.name} has {len(taps)} pSD shapes under the VSS rail, expected one")
    implants = [polygon for polygon in psd.each() if polygon != taps[0]]
    overhangs = {}
    for name, polygon in (("tap_strip", taps[0]), ("pmos_implant", implants[0])):
        box = box_of(polygon, cell, f"pSD {name}")
        figures[f"pSD.{name}.lower"] = units.um(box.bottom)
        figures[f"pSD.{name}.upper"] = units.um(box.top)
        overhangs[name] = {"left": units.um(-box.left), "right": units.um(box.right - cell.width)}

    # Read the well ties under each rail
    activ = cell.region("Activ")
    nwell = cell.region("NWell")
    for net, y in (("VSS", vss_y), ("VDD", vdd_y)):
        ties = pieces_on(activ, y)
        if len(ties) != 1:
            raise TemplateError(f"GDS {cell.path}: cell {cell.name} has {len(ties)} Activ shapes under the {net} rail, expected one tie")
        box = box_of(ties[0], cell, f"Activ tie under {net}")
        tie = db.Region(box)
        if (tie - psd).is_empty():
            implant = "p+"
        elif (tie & psd).is_empty():
            implant = "n+"
        else:
            raise TemplateError(f"GDS {cell.path}: cell {cell.name}: the Activ tie under {net} is partly covered by pSD")
        figures[f"well_ties.{net}.lower"] = units.um(box.bottom)
        figures[f"well_ties.{net}.upper"] = units.um(box.top)
        figures[f"well_ties.{net}.implant"] = implant
        figures[f"well_ties.{net}.in_nwell"] = (tie - nwell).is_empty()
        figures[f"well_ties.{net}.overhang.left"] = units.um(-box.left)
        figures[f"well_ties.{net}.overhang.right"] = units.um(box.right - cell.width)

    figures["height"] = units.um(cell.height)
    return figures, overhangs


def side_strips(cell, units):
    strip = units.dbu_of(SIDE_STRIP)
    return {
        "left": db.Box(0, -FAR, strip, FAR),
        "right": db.Box(cell.width - strip, -FAR, cell.width, FAR),
    }


def read_nwell_sides(cell, units):
    nwell = cell.region("NWell")
    edges = {}
    for side, strip in side_strips(cell, units).items():
        found = nwell & db.Region(strip)
        if found.count() != 1 or not found[0].is_box() or found.bbox().width() != strip.width():
            raise TemplateError(
                f"GDS {cell.path}: cell {cell.name}: NWell in the {units.um(strip.width())} um strip "
                f"at the {side} side is not one rectangle across the strip"
            )
        edges[side] = (found.bbox().bottom, found.bbox().top)
    return edges


def inner_lower_edges(cell):
    """Lowest NWell edge inside the cell, column by column between vertex x values."""
    inside = cell.region("NWell") & db.Region(cell.box)
    xs = {0, cell.width}
    for polygon in inside.each():
        for point in polygon.each_point_hull():
            xs.add(point.x)
        for hole in range(polygon.holes()):
            for point in polygon.each_point_hole(hole):
                xs.add(point.x)
    xs = sorted(x for x in xs if 0 <= x <= cell.width)

    edges = set()
    for left, right in zip(xs, xs[1:]):
        column = inside & db.Region(db.Box(left, cell.box.bottom, right, cell.box.top))
        edges.add(column.bbox().bottom if not column.is_empty() else cell.box.top)
    return edges


def measure_nwell(cells, units):
    reference = None
    overhang = {"left": [], "right": []}
    for cell in cells:
        edges = read_nwell_sides(cell, units)
        for side, (lower, upper) in edges.items():
            values = (units.um(lower), units.um(upper))
            if reference is None:
                reference = (cell.name, side, values)
            elif values != reference[2]:
                raise TemplateError(
                    f"kit cells disagree on the NWell edges (lower, upper) at the cell side: "
                    f"{reference[0]} {reference[1]} side has {reference[2]}, {cell.name} {side} side has {values}"
                )
        box = cell.region("NWell").bbox()
        overhang["left"].append((units.um(-box.left), cell.name))
        overhang["right"].append((units.um(box.right - cell.width), cell.name))

    side_lower, side_upper = reference[2]
    exceptions = {}
    for cell in cells:
        others = sorted(units.um(edge) for edge in inner_lower_edges(cell) if units.um(edge) != side_lower)
        if others:
            exceptions[cell.name] = others
    return {
        "inner_exceptions": exceptions,
        "kit_overhang": {side: pick_range(values) for side, values in overhang.items()},
        "side_lower": side_lower,
        "side_strip": SIDE_STRIP,
        "side_upper": side_upper,
    }


def measure_clearance(cells, units, tie_bands, rail_bands):
    excluded = {"Activ": tie_bands, "GatPoly": [], "Metal1": rail_bands, "Cont": []}
    clearance = {}
    for key, bands in excluded.items():
        values = []
        for cell in cells:
            region = cell.region(key, required=False)
            for lower, upper in bands:
                region = region - band(lower, upper)
            if region.is_empty():
                continue
            box = region.bbox()
            values.append((units.um(min(box.left, cell.width - box.right)), cell.name))
        if not values:
            raise TemplateError(f"no kit cell has {key} {cells[0].layers[key]} shapes")
        least = pick_range(values)
        clearance[key] = {"cell": least["least_cell"], "distance": least["least"]}
    return clearance


def measure(gds=None, lef=None, tracks=None, layers=None, reference_cells=REFERENCE_CELLS):
    defaults = default_paths() if None in (gds, lef, tracks, layers) else {}
    gds = Path(gds or defaults["gds"])
    lef = Path(lef or defaults["lef"])
    tracks = Path(tracks or defaults["tracks"])
    layers = Path(layers or defaults["layers"])

    # Read the text inputs
    site = read_site(lef)
    track_figures = read_tracks(tracks)
    layer_numbers = read_layers(layers)

    # Read the kit cells
    layout = read_gds(gds)
    units = Units(layout.dbu)
    names = sorted(cell.name for cell in layout.each_cell())
    for name in reference_cells:
        if name not in names:
            raise TemplateError(f"GDS {gds}: reference cell {name} is not in the library")
    cells = [Cell(layout, name, layer_numbers, gds) for name in names]
    by_name = {cell.name: cell for cell in cells}

    # Check every cell sits on whole sites
    site_width = units.dbu_of(site["width"])
    site_height = units.dbu_of(site["height"])
    for cell in cells:
        if cell.box.left != 0 or cell.box.bottom != 0:
            raise TemplateError(f"GDS {gds}: cell {cell.name} boundary {cell.box} does not start at the origin")
        if cell.height != site_height:
            raise TemplateError(f"GDS {gds}: cell {cell.name} is {units.um(cell.height)} um high, site {site['name']} is {site['height']} um")
        if cell.width % site_width:
            raise TemplateError(f"GDS {gds}: cell {cell.name} is {units.um(cell.width)} um wide, not a whole number of {site['width']} um sites")

    # Measure the reference cells and require agreement
    figures_by_cell = {}
    overhangs_by_cell = {}
    for name in reference_cells:
        figures_by_cell[name], overhangs_by_cell[name] = measure_reference(by_name[name], units)
    check_shared(figures_by_cell)
    shared = figures_by_cell[reference_cells[0]]

    # Gather pSD shapes with their overhang ranges
    psd = {}
    for shape in ("tap_strip", "pmos_implant"):
        psd[shape] = {
            "lower": shared[f"pSD.{shape}.lower"],
            "overhang": {
                side: pick_range([(overhangs_by_cell[name][shape][side], name) for name in reference_cells])
                for side in ("left", "right")
            },
            "upper": shared[f"pSD.{shape}.upper"],
        }
    psd_overhang = {"left": [], "right": []}
    for cell in cells:
        box = cell.region("pSD").bbox()
        psd_overhang["left"].append((units.um(-box.left), cell.name))
        psd_overhang["right"].append((units.um(box.right - cell.width), cell.name))
    psd["kit_overhang"] = {side: pick_range(values) for side, values in psd_overhang.items()}

    rails = {"layer": "Metal1"}
    ties = {}
    for net in ("VDD", "VSS"):
        rails[net] = {
            "centre_y": shared[f"rails.{net}.centre_y"],
            "overhang": {side: shared[f"rails.{net}.overhang.{side}"] for side in ("left", "right")},
            "width": shared[f"rails.{net}.width"],
        }
        ties[net] = {
            "implant": shared[f"well_ties.{net}.implant"],
            "in_nwell": shared[f"well_ties.{net}.in_nwell"],
            "layer": "Activ",
            "lower": shared[f"well_ties.{net}.lower"],
            "overhang": {side: shared[f"well_ties.{net}.overhang.{side}"] for side in ("left", "right")},
            "upper": shared[f"well_ties.{net}.upper"],
        }

    # Measure across every kit cell
    nwell = measure_nwell(cells, units)
    tie_bands = [(units.dbu_of(ties[net]["lower"]), units.dbu_of(ties[net]["upper"])) for net in ("VSS", "VDD")]
    rail_bands = [
        (units.dbu_of(rails[net]["centre_y"] - rails[net]["width"] / 2), units.dbu_of(rails[net]["centre_y"] + rails[net]["width"] / 2))
        for net in ("VSS", "VDD")
    ]
    clearance = measure_clearance(cells, units, tie_bands, rail_bands)

    return {
        "generator": GENERATOR,
        "boundary": layer_numbers["prBoundary"],
        "kit_cells": len(cells),
        "kit_side_clearance": clearance,
        "layers": layer_numbers,
        "NWell": nwell,
        "pSD": psd,
        "pins": {
            "drawing": layer_numbers["Metal1"],
            "label": layer_numbers["Metal1.text"],
            "pin": layer_numbers["Metal1.pin"],
        },
        "rails": rails,
        "reference_cells": list(reference_cells),
        "site": site,
        "sources": {"gds": gds.name, "layers": layers.name, "lef": lef.name, "tracks": tracks.name},
        "tracks": track_figures,
        "units": "um",
        "well_ties": ties,
    }


def dumps(template):
    body = {key: value for key, value in template.items() if key != "generator"}
    text = json.dumps(body, indent=2, sort_keys=True)
    return '{"generator": ' + json.dumps(template["generator"]) + ",\n" + text[2:] + "\n"


def write(template, path):
    return write_atomic(path, dumps(template))


def load(path):
    text = read_text(path, "template")
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise TemplateError(f"template {path}: not valid JSON ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vumaj.template", description="Measure the row template from the kit cells.")
    parser.add_argument("--out", default=str(DEFAULT_OUT), help=f"output JSON (default {DEFAULT_OUT})")
    parser.add_argument("--gds", help="standard-cell GDS (default from PDK_ROOT)")
    parser.add_argument("--lef", help="LEF holding the site (default from PDK_ROOT)")
    parser.add_argument("--tracks", help="make_tracks.tcl (default from FLOW_HOME)")
    parser.add_argument("--layers", help="KLayout layer properties (default from PDK_ROOT)")
    arguments = parser.parse_args(argv)

    try:
        template = measure(gds=arguments.gds, lef=arguments.lef, tracks=arguments.tracks, layers=arguments.layers)
        write(template, arguments.out)
    except TemplateError as error:
        print(f"template: {error}", file=sys.stderr)
        return 1
    print(f"template: {template['kit_cells']} kit cells read, written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
