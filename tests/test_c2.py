"""C2 recipe tests."""

import itertools
from pathlib import Path

import klayout.db as db
import pytest

from vumaj import cells, layout
from vumaj.layout.kdb import LayoutError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
TEMPLATE = ROOT / "template" / "sg13g2.json"

# Row and pin figures in nm
WIDTH = 9 * 480
HEIGHT = 3780
PIN_LENGTH = 710
PIN_HEIGHT = 210
GATE_LENGTH = 130
SIGNALS = ("A", "B", "RESET_B", "Q")

# Drawable band of each size in um, with the others at a reference point that is fixed here
# because the sizing loop rewrites the committed sizes
REFERENCE = {"wn1": 0.66, "wp1": 0.74, "wn2": 0.46, "wp2": 0.90, "wn_r": 0.55, "wp_r": 0.60}
BANDS = {"wn1": (0.58, 0.915), "wp1": (0.35, 0.845), "wn2": (0.30, 0.55), "wp2": (0.30, 1.075),
         "wn_r": (0.30, 0.55), "wp_r": (0.53, 1.075)}
STEP = 0.005

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
          "NWell": (31, 0), "prBoundary": (189, 4)}


@pytest.fixture(scope="module")
def c2():
    cell = cells.cell("C2R_X1", CELLS)
    assert cell.folder == CELLS / "c2", f"C2R_X1 was loaded from {cell.folder}"
    return cell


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


def check_drawing(drawn, devices):
    """Boundary, one label on every port, signal pins by the pin rule, and the gate widths of the devices."""
    boundary = region(drawn, "prBoundary").merged()
    assert boundary.count() == 1 and boundary.bbox() == db.Box(0, 0, WIDTH, HEIGHT), f"boundary {boundary.bbox()}"

    pins = pin_boxes(drawn)
    assert sorted(pins) == sorted(SIGNALS + ("VDD", "VSS"))
    metal = region(drawn, "Metal1")
    for port in SIGNALS:
        assert len(pins[port]) == 1, f"port {port} has {len(pins[port])} labels"
        box = pins[port][0]
        assert box.width() >= PIN_LENGTH and box.height() >= PIN_HEIGHT, f"pin {port} is {box.width()} x {box.height()} nm"
        assert (db.Region(box) - metal).is_empty(), f"pin {port} is not covered by Metal1"

    # Split the gates by NWell and compare their widths with the devices
    gates = (region(drawn, "GatPoly") & region(drawn, "Activ")).merged()
    nwell = region(drawn, "NWell")
    found = {"n": [], "p": []}
    for polygon in gates.each():
        box = polygon.bbox()
        assert polygon.is_box() and box.width() == GATE_LENGTH, f"gate at {box}"
        found["p" if (db.Region(box) - nwell).is_empty() else "n"].append(box.height())
    for kind in "np":
        expected = sorted(round(device.width * 1000) for device in devices if device.kind == kind)
        assert sorted(found[kind]) == expected, f"{kind}MOS gate widths {sorted(found[kind])}, devices {expected}"
    return pins


def test_grid_shape(c2):
    family = c2.family
    points = grid_points(family)
    print(f"\nc2: grid of {len(points)} points over {', '.join(family.SYMBOLS)}")
    assert sorted(family.GRID) == sorted(family.SYMBOLS)
    assert 1 < len(points) <= 64
    assert dict(c2.sizes) in points, "the committed sizes are not a grid point"
    for symbol, values in family.GRID.items():
        low, high = BANDS[symbol]
        print(f"  {symbol}: {values}, band {low} to {high} um")
        assert values == sorted(set(values))
        assert low <= values[0] and values[-1] <= high


def test_every_grid_point_draws(c2, tmp_path):
    points = grid_points(c2.family)
    print(f"\nc2: drawing {len(points)} grid points")
    for index, sizes in enumerate(points, 1):
        name = f"C2R_X1__g{index:02d}"
        path = layout.draw(c2, sizes, tmp_path, name, template_path=TEMPLATE)
        pins = check_drawing(read(path, name), c2.family.devices(sizes))
        shown = " ".join(f"{symbol}={value}" for symbol, value in sizes.items())
        lengths = " ".join(f"{port} {pins[port][0].width()}" for port in SIGNALS)
        print(f"  {name} {shown}: pins {lengths} nm")


def test_committed_pins(c2, tmp_path):
    print("\nc2: pins of the committed C2R_X1")
    path = layout.draw(c2, out_dir=tmp_path, template_path=TEMPLATE)
    pins = check_drawing(read(path, "C2R_X1"), c2.devices())
    for port in SIGNALS:
        box = pins[port][0]
        print(f"  {port}: {box}, {box.width()} x {box.height()} nm")

    # Keep the rails whole and centred on the cell edges
    for port, centre in (("VSS", 0), ("VDD", HEIGHT)):
        box = pins[port][0]
        assert (box.left, box.right, box.bottom + box.top) == (0, WIDTH, 2 * centre)


@pytest.mark.parametrize("symbol", sorted(BANDS))
def test_band_edges_draw(c2, tmp_path, symbol):
    for value in BANDS[symbol]:
        print(f"\nc2: {symbol} = {value} um at the band edge")
        sizes = {**REFERENCE, symbol: value}
        path = layout.draw(c2, sizes, tmp_path, "C2R_X1", template_path=TEMPLATE)
        check_drawing(read(path, "C2R_X1"), c2.family.devices(sizes))


@pytest.mark.parametrize("symbol, side", [(symbol, side) for symbol in sorted(BANDS) for side in ("under", "over")])
def test_outside_band_refused(c2, tmp_path, symbol, side):
    low, high = BANDS[symbol]
    value = round(low - STEP, 3) if side == "under" else round(high + STEP, 3)
    print(f"\nc2: {symbol} = {value} um, one step {side} the band")
    with pytest.raises(LayoutError) as caught:
        layout.draw(c2, {**REFERENCE, symbol: value}, tmp_path, "C2R_X1", template_path=TEMPLATE)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert "C2R_X1" in message and f"{symbol} = {round(value * 1000)} nm" in message
    assert not (tmp_path / "C2R_X1.gds").exists()
