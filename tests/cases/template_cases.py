"""Small kits for the template tests."""

from pathlib import Path

import klayout.db as db

REFERENCE = (
    "case_inv",
    "case_nand",
    "case_nor",
    "case_xor",
    "case_xnor",
    "case_oai",
    "case_aoi",
)

LEF = """VERSION 5.7 ;
SITE  CoreSite
    CLASS       CORE ;
    SYMMETRY    Y ;
    SIZE        0.48 BY 3.78 ;
END  CoreSite
END LIBRARY
"""

TRACKS = """make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
"""

LAYERS = {
    "Activ.drawing": "1/0",
    "GatPoly.drawing": "5/0",
    "Cont.drawing": "6/0",
    "Metal1.drawing": "8/0",
    "Metal1.pin": "8/2",
    "Metal1.text": "8/25",
    "Via1.drawing": "19/0",
    "Metal2.drawing": "10/0",
    "pSD.drawing": "14/0",
    "NWell.drawing": "31/0",
    "prBoundary.boundary": "189/4",
}

# Default geometry in nm, close to the kit inverter
DEFAULT = {
    "width": 1440,
    "rail_width": 440,
    "nwell": (1750, 4170),
    "nwell_overhang": (240, 240),
    "psd_overhang": (70, 70),
    "psd_tap": (-180, 180),
    "activ_margin": 300,
    "poly_margin": 310,
    "metal_margin": 310,
    "cont_margin": 380,
    "nwell_notch": None,
    "omit": (),
}


def layer_properties(layers=None):
    entries = "".join(
        f"  <properties>\n    <name>{name}</name>\n    <source>{source}</source>\n  </properties>\n"
        for name, source in (layers or LAYERS).items()
    )
    return f'<?xml version="1.0" encoding="utf-8"?>\n<layer-properties>\n{entries}</layer-properties>\n'


def draw_cell(layout, name, **changes):
    """Draw one cell in the kit's row template, with the given changes."""
    shape = dict(DEFAULT, **changes)
    cell = layout.create_cell(name)
    width = shape["width"]
    half = shape["rail_width"] // 2

    def layer(key):
        number, datatype = (int(part) for part in LAYERS[key].split("/"))
        return layout.layer(number, datatype)

    def box(key, left, bottom, right, top):
        if key not in shape["omit"]:
            cell.shapes(layer(key)).insert(db.Box(left, bottom, right, top))

    # Boundary and rails
    box("prBoundary.boundary", 0, 0, width, 3780)
    for centre, net in ((0, "VSS"), (3780, "VDD")):
        box("Metal1.drawing", 0, centre - half, width, centre + half)
        box("Metal1.pin", 0, centre - half, width, centre + half)
        if "Metal1.text" not in shape["omit"]:
            cell.shapes(layer("Metal1.text")).insert(db.Text(net, db.Trans(width // 2, centre)))

    # Wells, implant and ties
    nwell = db.Region(db.Box(-shape["nwell_overhang"][0], shape["nwell"][0], width + shape["nwell_overhang"][1], shape["nwell"][1]))
    if shape["nwell_notch"]:
        left, right, lower = shape["nwell_notch"]
        if lower < shape["nwell"][0]:
            nwell += db.Region(db.Box(left, lower, right, shape["nwell"][0]))
        else:
            nwell -= db.Region(db.Box(left, shape["nwell"][0], right, lower))
    if "NWell.drawing" not in shape["omit"]:
        cell.shapes(layer("NWell.drawing")).insert(nwell.merged())
    box("pSD.drawing", -shape["psd_overhang"][0], shape["psd_tap"][0], width + shape["psd_overhang"][1], shape["psd_tap"][1])
    box("pSD.drawing", -shape["psd_overhang"][0], 1760, width + shape["psd_overhang"][1], 3600)
    box("Activ.drawing", 0, -150, width, 150)
    box("Activ.drawing", 0, 3630, width, 3930)

    # Devices, contacts and an input pin
    margin = shape["activ_margin"]
    box("Activ.drawing", margin, 590, width - 320, 1330)
    box("Activ.drawing", 320, 2060, width - 320, 3180)
    box("GatPoly.drawing", shape["poly_margin"], 410, 780, 3375)
    box("Cont.drawing", shape["cont_margin"], 660, shape["cont_margin"] + 160, 820)
    box("Cont.drawing", 640, -80, 800, 80)
    box("Metal1.drawing", shape["metal_margin"], 1520, 625, 1850)
    box("Metal1.pin", shape["metal_margin"], 1520, 625, 1850)
    cell.shapes(layer("Metal1.text")).insert(db.Text("A", db.Trans(480, 1680)))
    return cell


def write_case(directory, cells=None, extra=None, lef=LEF, tracks=TRACKS, layers=None):
    """Write a kit of GDS, LEF, tracks and layer properties into directory.

    cells maps a reference cell name to its changes; extra adds further cells.
    """
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    for name in REFERENCE:
        draw_cell(layout, name, **(cells or {}).get(name, {}))
    for name, changes in (extra or {}).items():
        draw_cell(layout, name, **changes)

    paths = {
        "gds": directory / "case.gds",
        "lef": directory / "case.lef",
        "tracks": directory / "make_tracks.tcl",
        "layers": directory / "case.lyp",
    }
    layout.write(str(paths["gds"]))
    paths["lef"].write_text(lef)
    paths["tracks"].write_text(tracks)
    paths["layers"].write_text(layer_properties(layers))
    return paths
