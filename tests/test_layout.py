"""klayout.db back end and XOR2 recipe tests."""

import itertools
import time
from pathlib import Path

import klayout.db as db
import pytest

from vumaj import cells, layout
from vumaj import template as row_template
from vumaj.layout import kdb
from vumaj.layout.kdb import FingerError, LayoutError

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "template" / "sg13g2.json"

# Row figures from the plan, in nm
HEIGHT = 3780
SITE = 480
RAIL = 440
PIN_LENGTH = 710
PIN_HEIGHT = 210

# Largest size of each symbol the XOR2 recipe accepts with the others at a fixed reference point, in um
# The two NMOS limits come from the gate contacts between the NMOS and the reference wp_nor. The
# reference is fixed here because the sizing loop rewrites the committed sizes.
REFERENCE = {"wn_nor": 0.64, "wp_nor": 1.12, "wn_out": 0.54, "wp_out": 1.24, "nf_out": 1}
LARGEST = {"wn_nor": 0.87, "wp_nor": 1.24, "wn_out": 0.87, "wp_out": 1.24}
BANDS = {"wn_nor": "NMOS", "wp_nor": "PMOS", "wn_out": "NMOS", "wp_out": "PMOS"}
OTHER_STAGE = {"wn_nor": "wn_out", "wn_out": "wn_nor", "wp_nor": "wp_out", "wp_out": "wp_nor"}
STEP = 0.005

LAYERS = {
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "prBoundary": (189, 4),
}


@pytest.fixture(scope="module")
def template():
    return row_template.load(TEMPLATE)


@pytest.fixture(scope="module")
def xor2():
    return cells.cell("XOR2_X1")


@pytest.fixture(scope="module")
def drawn(xor2, tmp_path_factory):
    path = layout.draw(xor2, out_dir=tmp_path_factory.mktemp("xor2"), template_path=TEMPLATE)
    result = db.Layout()
    result.read(str(path))
    assert result.dbu == pytest.approx(0.001)
    top = result.cell("XOR2_X1")
    assert top is not None, f"{path}: no top cell XOR2_X1"
    return result, top


def region(drawn_layout, key):
    result, top = drawn_layout
    index = result.find_layer(*LAYERS[key])
    assert index is not None, f"drawn XOR2_X1 has no {key} layer {LAYERS[key]}"
    return db.Region(top.begin_shapes_rec(index))


def labels(drawn_layout):
    result, top = drawn_layout
    index = result.find_layer(*LAYERS["Metal1.text"])
    assert index is not None, "drawn XOR2_X1 has no Metal1.text layer"
    found = {}
    for shape in top.shapes(index).each():
        if shape.is_text():
            found.setdefault(shape.text_string, []).append(db.Point(shape.text.x, shape.text.y))
    return found


def draw_sizes(xor2, tmp_path, **sizes):
    return layout.draw(xor2, {**REFERENCE, **sizes}, out_dir=tmp_path, template_path=TEMPLATE)


# Pin rule

def test_pin_at_limit(template):
    print("\nlayout: pin of 0.71 x 0.21 um")
    canvas = kdb.Canvas(template, "PINCASE", 2)
    canvas.pin("A", 0, 0, PIN_LENGTH, PIN_HEIGHT)
    assert canvas.pins["A"] == [(0, 0, PIN_LENGTH, PIN_HEIGHT)]
    for key in ("Metal1", "Metal1.pin"):
        boxes = [shape.box for shape in canvas.cell.shapes(canvas.layers[key]).each()]
        assert boxes == [db.Box(0, 0, PIN_LENGTH, PIN_HEIGHT)], f"{key}: {boxes}"


@pytest.mark.parametrize("length, height", [
    (PIN_LENGTH - 5, PIN_HEIGHT),
    (PIN_LENGTH, PIN_HEIGHT - 5),
    (420, PIN_HEIGHT),
    (PIN_HEIGHT, PIN_LENGTH),
])
def test_pin_too_small(template, length, height):
    print(f"\nlayout: pin of {length} x {height} nm")
    canvas = kdb.Canvas(template, "PINCASE", 2)
    with pytest.raises(LayoutError) as caught:
        canvas.pin("A", 100, 100, 100 + length, 100 + height)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert "PINCASE" in message and "pin A" in message
    assert "A" not in canvas.pins
    assert canvas.cell.shapes(canvas.layers["Metal1"]).is_empty()


# Device bands

def largest_accepted(xor2, tmp_path, symbol):
    """Step the size up from the reference value until the recipe refuses it."""
    value = REFERENCE[symbol]
    while True:
        following = round(value + STEP, 3)
        try:
            draw_sizes(xor2, tmp_path, **{symbol: following})
        except LayoutError:
            return value
        value = following
        assert value < 5, f"{symbol}: no limit found below 5 um"


@pytest.mark.parametrize("symbol", list(LARGEST))
def test_largest_size_found(xor2, tmp_path, symbol):
    print(f"\nlayout: largest {symbol} the XOR2 recipe accepts")
    found = largest_accepted(xor2, tmp_path, symbol)
    print(f"  {symbol} = {found} um")
    assert found == pytest.approx(LARGEST[symbol])


@pytest.mark.parametrize("symbol", list(LARGEST))
def test_band_limit(xor2, tmp_path, symbol):
    largest = LARGEST[symbol]
    band = BANDS[symbol]
    print(f"\nlayout: {symbol} at {largest} um and one step past it")
    path = draw_sizes(xor2, tmp_path / "inside", **{symbol: largest})
    assert path.is_file()

    # Check the same kind of device in the other stage at its own limit as well
    other = OTHER_STAGE[symbol]
    assert draw_sizes(xor2, tmp_path / "both", **{symbol: largest, other: LARGEST[other]}).is_file()

    outside = tmp_path / "outside"
    with pytest.raises(LayoutError) as caught:
        draw_sizes(xor2, outside, **{symbol: round(largest + STEP, 3)})
    message = str(caught.value)
    print(f"  refused: {message}")
    assert "XOR2_X1" in message and f"{band} band" in message and symbol in message
    assert not outside.exists()


@pytest.mark.parametrize("symbol", list(LARGEST))
def test_least_size(xor2, tmp_path, symbol):
    print(f"\nlayout: {symbol} at the width of one contact and one step under it")
    assert draw_sizes(xor2, tmp_path, **{symbol: 0.30}).is_file()
    with pytest.raises(LayoutError) as caught:
        draw_sizes(xor2, tmp_path, **{symbol: 0.295})
    print(f"  refused: {caught.value}")
    assert "XOR2_X1" in str(caught.value) and symbol in str(caught.value)


# Sizing grid

def grid_points():
    family = cells.cell("XOR2_X1").family
    symbols = list(family.SYMBOLS)
    return [dict(zip(symbols, values)) for values in itertools.product(*(family.GRID[symbol] for symbol in symbols))]


def test_grid_holds_kit_sizes(xor2):
    print("\nlayout: XOR2 grid around the kit's AOI21 sizes")
    grid = xor2.family.GRID
    count = len(grid_points())
    print(f"  {count} points: {grid}")
    assert sorted(grid) == sorted(xor2.family.SYMBOLS)
    assert count <= 64

    # Check the kit's AOI21 widths with a value either side
    for symbol, value in (("wn_out", 0.74), ("wp_out", 1.12)):
        assert value in grid[symbol], f"{symbol} grid {grid[symbol]} lacks {value}"
        assert min(grid[symbol]) < value < max(grid[symbol]), f"{symbol} grid {grid[symbol]} ends at {value}"


@pytest.mark.parametrize("sizes", grid_points(), ids=lambda sizes: "-".join(f"{value:g}" for value in sizes.values()))
def test_grid_point_draws(xor2, tmp_path, sizes):
    print(f"\nlayout: grid point {sizes}")
    path = layout.draw(xor2, sizes, out_dir=tmp_path, template_path=TEMPLATE)
    result = db.Layout()
    result.read(str(path))
    drawn_point = (result, result.cell("XOR2_X1"))
    width = cells.sites(xor2.family, sizes) * SITE
    assert region(drawn_point, "prBoundary").bbox() == db.Box(0, 0, width, HEIGHT)
    for port in ("A", "B", "Y"):
        box = pin_box(drawn_point, port)
        print(f"  {port} {box.width()} x {box.height()} nm")
        assert box.width() >= PIN_LENGTH and box.height() >= PIN_HEIGHT


# AOI21 fingers

def test_finger_limit(xor2, tmp_path):
    print("\nlayout: two AOI21 fingers and one more than the row takes")
    sizes = {**REFERENCE, "nf_out": 2}
    path = draw_sizes(xor2, tmp_path / "two", nf_out=2)
    result = db.Layout()
    result.read(str(path))
    sites = cells.sites(xor2.family, sizes)
    print(f"  nf_out = 2 on {sites} sites")
    assert sites <= xor2.family.SITE_BUDGET
    assert region((result, result.cell("XOR2_X1")), "prBoundary").bbox() == db.Box(0, 0, sites * SITE, HEIGHT)

    # sites() gives the width of three fingers, over the budget, and the recipe refuses to draw them
    over = cells.sites(xor2.family, {**REFERENCE, "nf_out": 3})
    print(f"  nf_out = 3 needs {over} sites, the budget is {xor2.family.SITE_BUDGET}")
    assert over > xor2.family.SITE_BUDGET
    outside = tmp_path / "three"
    with pytest.raises(FingerError) as caught:
        draw_sizes(xor2, outside, nf_out=3)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert "xor2.py" in message and "nf_out = 3" in message
    assert not outside.exists()


# Drawn XOR2_X1

def test_boundary(drawn):
    print("\nlayout: XOR2_X1 prBoundary")
    boundary = region(drawn, "prBoundary").merged()
    assert boundary.count() == 1 and boundary[0].is_box()
    box = boundary.bbox()
    print(f"  {box}")
    assert box == db.Box(0, 0, 3840, HEIGHT)
    assert box.width() % SITE == 0
    assert box.width() // SITE == cells.cell("XOR2_X1").family.SITES


def test_labels(drawn):
    print("\nlayout: XOR2_X1 labels on Metal1 text")
    found = labels(drawn)
    print(f"  {sorted(found)}")
    assert sorted(found) == sorted(["A", "B", "Y", "VDD", "VSS"])
    assert all(len(points) == 1 for points in found.values())


def pin_box(drawn_layout, port):
    """The Metal1 pin rectangle under a port label."""
    point = labels(drawn_layout)[port][0]
    pins = region(drawn_layout, "Metal1.pin").merged()
    hits = [polygon for polygon in pins.each() if polygon.inside(point)]
    assert len(hits) == 1, f"label {port} lies on {len(hits)} pin shapes"
    assert hits[0].is_box(), f"pin {port} is not a rectangle"
    return hits[0].bbox()


@pytest.mark.parametrize("port", ["A", "B", "Y"])
def test_signal_pin_length(drawn, port):
    print(f"\nlayout: signal pin {port}")
    box = pin_box(drawn, port)
    print(f"  {box}, {box.width()} x {box.height()} nm")
    assert box.width() >= PIN_LENGTH
    assert box.height() >= PIN_HEIGHT
    assert (db.Region(box) - region(drawn, "Metal1")).is_empty(), f"pin {port} is not covered by Metal1"


@pytest.mark.parametrize("port, centre", [("VSS", 0), ("VDD", HEIGHT)])
def test_rail(drawn, port, centre):
    print(f"\nlayout: rail {port}")
    box = pin_box(drawn, port)
    print(f"  {box}")
    assert box.height() == RAIL
    assert box.bottom + box.top == 2 * centre
    assert (box.left, box.right) == (0, 3840)
    assert (db.Region(box) - region(drawn, "Metal1")).is_empty()


def test_deterministic(xor2, tmp_path):
    print("\nlayout: two draws a second apart")
    first = layout.draw(xor2, out_dir=tmp_path / "first", template_path=TEMPLATE)

    # Wait for the clock to pass a whole second, so a written time stamp would differ
    second_mark = int(time.time())
    while int(time.time()) == second_mark:
        time.sleep(0.02)
    second = layout.draw(xor2, out_dir=tmp_path / "second", template_path=TEMPLATE)
    assert first.read_bytes() == second.read_bytes(), f"{first} and {second} differ"
