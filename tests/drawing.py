"""Checks that the family tests share."""

import itertools

import klayout.db as db

from vumaj import liberty, logic, scoring

HEIGHT = 3780
PIN_LENGTH = 710
PIN_HEIGHT = 210
LAYERS = {"Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "prBoundary": (189, 4)}


def grid_points(family):
    values = [family.GRID[symbol] for symbol in family.SYMBOLS]
    return [dict(zip(family.SYMBOLS, point)) for point in itertools.product(*values)]


def read(path, name):
    result = db.Layout()
    result.read(str(path))
    top = result.cell(name)
    assert top is not None, f"{path}: no top cell {name}"
    return result, top


def region(drawn, key):
    result, top = drawn
    index = result.find_layer(*LAYERS[key])
    assert index is not None, f"no {key} layer {LAYERS[key]}"
    return db.Region(top.begin_shapes_rec(index))


def pin_boxes(drawn):
    """The pin rectangle under each port label."""
    result, top = drawn
    pins = region(drawn, "Metal1.pin").merged()
    found = {}
    for shape in top.shapes(result.find_layer(*LAYERS["Metal1.text"])).each():
        if shape.is_text():
            point = db.Point(shape.text.x, shape.text.y)
            hits = [polygon for polygon in pins.each() if polygon.inside(point)]
            assert len(hits) == 1, f"label {shape.text_string} lies on {len(hits)} pin shapes"
            assert hits[0].is_box(), f"pin {shape.text_string} is not a rectangle"
            found.setdefault(shape.text_string, []).append(hits[0].bbox())
    return found


def check_drawing(drawn, signals, width):
    """Boundary, one label on every port, and signal pins by the pin rule inside the cell."""
    boundary = region(drawn, "prBoundary").merged()
    assert boundary.count() == 1 and boundary.bbox() == db.Box(0, 0, width, HEIGHT), f"boundary {boundary.bbox()}"

    pins = pin_boxes(drawn)
    assert sorted(pins) == sorted(list(signals) + ["VDD", "VSS"])
    metal = region(drawn, "Metal1")
    for port in signals:
        assert len(pins[port]) == 1, f"port {port} has {len(pins[port])} labels"
        box = pins[port][0]
        assert box.width() >= PIN_LENGTH and box.height() >= PIN_HEIGHT, f"pin {port} is {box.width()} x {box.height()} nm"
        assert box.left >= 0 and box.right <= width, f"pin {port} leaves the cell"
        assert (db.Region(box) - metal).is_empty(), f"pin {port} is not covered by Metal1"

    return pins


def composite_outputs(family, vector):
    """The nets of the family's kit composite for one input vector, each kit cell by its Liberty function."""
    path = scoring.kit_liberty()
    kit = {}
    for group in liberty.parse(path.read_text(), path)[0][3]:
        if group[0] == "cell":
            kit[group[1]] = {entry[1]: entry[2] for entry in group[3] if entry[0] == "pin"}

    # Wire the kit cells up in order, each reading nets that are inputs or already driven
    nets = dict(vector)
    for name, connections in family.COMPOSITE:
        assert name in kit, f"{name} is not a kit cell"
        pins = kit[name]
        assert sorted(connections) == sorted(pin for pin in pins if pins[pin].get("direction") in ("input", "output"))
        values = {pin: nets[net] for pin, net in connections.items() if pins[pin]["direction"] == "input"}
        for pin, net in connections.items():
            if pins[pin]["direction"] == "output":
                function = pins[pin]["function"].strip('"').replace("*", "&").replace("+", "|")
                nets[net] = logic.evaluate(function, values)
    return nets
