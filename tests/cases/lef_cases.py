"""Cell GDS for the LEF writer tests."""

from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "prBoundary": (189, 4),
}

# Kit cells with their own port lists
KIT_CELLS = {
    "sg13g2_inv_1": {"ports": ["A", "Y", "VDD", "VSS"], "inputs": ["A"], "outputs": ["Y"]},
    "sg13g2_nand2_1": {"ports": ["A", "B", "Y", "VDD", "VSS"], "inputs": ["A", "B"], "outputs": ["Y"]},
    "sg13g2_xor2_1": {"ports": ["A", "B", "X", "VDD", "VSS"], "inputs": ["A", "B"], "outputs": ["X"]},
    "sg13g2_a21oi_1": {"ports": ["A1", "A2", "B1", "Y", "VDD", "VSS"], "inputs": ["A1", "A2", "B1"], "outputs": ["Y"]},
}

# An inverter whose input reaches a second Metal1 pad through a poly strap, in nm
CASE_NAME = "case_inv"
CASE_PORTS = {"ports": ["A", "Y", "VDD", "VSS"], "inputs": ["A"], "outputs": ["Y"]}
CASE_SHAPES = {
    "prBoundary": [(0, 0, 1920, 3780)],
    "Activ": [(200, 400, 1000, 1000), (200, 2200, 1000, 3200)],
    "GatPoly": [(540, 250, 670, 3350), (540, 1450, 1760, 1700)],
    "Cont": [
        (270, 500, 430, 660), (270, 2500, 430, 2660),         # sources
        (780, 600, 940, 760), (780, 2600, 940, 2760),         # drains
        (1140, 1495, 1300, 1655), (1570, 1495, 1730, 1655),   # poly strap
    ],
    "Metal1": [
        (0, -220, 1920, 220), (0, 3560, 1920, 4000),          # rails
        (250, 0, 450, 900), (250, 2300, 450, 3780),           # source straps
        (760, 450, 960, 3150),                                # output
        (1100, 1420, 1340, 1730),                             # input pad with the label
        (1500, 1420, 1800, 1730),                             # input pad joined by poly
        (1500, 2400, 1800, 3000),                             # floating, so an obstruction
    ],
    "Metal1.pin": [(760, 450, 960, 3150), (1100, 1420, 1340, 1730)],
}
CASE_LABELS = {"A": (1220, 1575), "Y": (860, 1800), "VDD": (960, 3780), "VSS": (960, 0)}

# Figures of the case by hand, in nm^2
CASE_GATE_AREA = 130 * 600 + 130 * 1000
CASE_DIFF_AREA = 330 * 600 + 330 * 1000
CASE_PINS = {
    "A": [(1100, 1420, 1340, 1730), (1500, 1420, 1800, 1730)],
    "Y": [(760, 450, 960, 3150)],
}


def write_layout(path, name, shapes, labels, dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(name)
    scale = 0.001 / dbu
    for key, boxes in shapes.items():
        layer = layout.layer(*LAYERS[key])
        for box in boxes:
            if isinstance(box, db.Polygon):
                cell.shapes(layer).insert(box)
            else:
                cell.shapes(layer).insert(db.Box(*(round(value * scale) for value in box)))
    text_layer = layout.layer(*LAYERS["Metal1.text"])
    for text, points in labels.items():
        for x, y in points:
            cell.shapes(text_layer).insert(db.Text(text, db.Trans(db.Point(round(x * scale), round(y * scale)))))
    layout.write(str(path))
    return Path(path)


def write_case(directory, variant=None):
    """The case cell, or one of its faulty variants, as DIRECTORY/case_inv.gds."""
    path = Path(directory) / f"{CASE_NAME}.gds"
    shapes = {key: list(boxes) for key, boxes in CASE_SHAPES.items()}
    labels = {name: [point] for name, point in CASE_LABELS.items()}
    name = CASE_NAME
    dbu = 0.001

    if variant == "no_boundary":
        del shapes["prBoundary"]
    elif variant == "offset_boundary":
        shapes["prBoundary"] = [(10, 0, 1930, 3780)]
    elif variant == "wrong_top":
        name = "case_other"
    elif variant == "no_label":
        del labels["Y"]
    elif variant == "label_on_edge":
        labels["Y"] = [(960, 1800)]
    elif variant == "label_past_edge":
        labels["Y"] = [(961, 1800)]
    elif variant == "split_label":
        labels["A"].append((1650, 2700))
    elif variant == "short":
        shapes["Metal1"].append((960, 1500, 1100, 1650))
    elif variant == "short_through_poly":
        labels["Y"] = [(1650, 1575)]
    elif variant == "slanted":
        shapes["Metal1"].append(db.Polygon([db.Point(1500, 3100), db.Point(1800, 3100), db.Point(1500, 3400)]))
    elif variant == "fine_grid":
        dbu = 0.0005
    elif variant == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file at all")
        return path
    elif variant is not None:
        raise ValueError(f"unknown case variant {variant}")

    return write_layout(path, name, shapes, labels, dbu)


def copy_kit_cell(kit, name, directory):
    """One kit cell from the kit layout into DIRECTORY/NAME.gds."""
    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell(name)
    cell.copy_tree(kit.cell(name))
    path = Path(directory) / f"{name}.gds"
    layout.write(str(path))
    return path
