"""MAJ3 recipe tests."""

from pathlib import Path

import pytest

from vumaj import cells, layout, logic
from vumaj.layout.kdb import FingerError, LayoutError

from drawing import HEIGHT, check_drawing, composite_outputs, grid_points, read

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "template" / "sg13g2.json"

# Row and pin figures from the plan, in nm
SITE = 480
WIDTH = 8 * SITE

# Drawable band of each size in um, with the others at a reference point that is fixed here
# because the sizing loop rewrites the committed sizes
REFERENCE = {"wn1": 0.64, "wp1": 0.88, "wn2": 0.74, "wp2": 1.12, "nf_out": 1}
BANDS = {"wn1": (0.30, 0.88), "wp1": (0.30, 1.01), "wn2": (0.30, 0.96), "wp2": (0.53, 1.24)}

# Finger counts of the output inverter that fit in the row
COUNTS = {"nf_out": (1, 5)}
STEP = 0.005



@pytest.fixture(scope="module")
def maj3():
    return cells.cell("MAJ3_X1")


def test_grid_shape(maj3):
    family = maj3.family
    points = grid_points(family)
    print(f"\nmaj3: grid of {len(points)} points over {', '.join(family.SYMBOLS)}")
    assert sorted(family.GRID) == sorted(family.SYMBOLS)
    assert 1 < len(points) <= 64
    assert dict(maj3.sizes) in points, "the committed sizes are not a grid point"
    for symbol, values in family.GRID.items():
        low, high = {**BANDS, **COUNTS}[symbol]
        print(f"  {symbol}: {values}, band {low} to {high} um")
        assert values == sorted(set(values))
        assert low <= values[0] and values[-1] <= high


def test_every_grid_point_draws(maj3, tmp_path):
    points = grid_points(maj3.family)
    print(f"\nmaj3: drawing {len(points)} grid points")
    for index, sizes in enumerate(points, 1):
        name = f"MAJ3_X1__g{index:02d}"
        path = layout.draw(maj3, sizes, tmp_path, name, template_path=TEMPLATE)
        pins = check_drawing(read(path, name), ("A", "B", "C", "Y"), cells.sites(maj3.family, sizes) * SITE)
        shown = " ".join(f"{symbol}={value}" for symbol, value in sizes.items())
        lengths = " ".join(f"{port} {pins[port][0].width()}" for port in ("A", "B", "C", "Y"))
        print(f"  {name} {shown}: pins {lengths} nm")


def test_committed_pins(maj3, tmp_path):
    print("\nmaj3: pins of the committed MAJ3_X1")
    path = layout.draw(maj3, out_dir=tmp_path, template_path=TEMPLATE)
    pins = check_drawing(read(path, "MAJ3_X1"), ("A", "B", "C", "Y"), WIDTH)
    for port in ("A", "B", "C", "Y"):
        box = pins[port][0]
        print(f"  {port}: {box}, {box.width()} x {box.height()} nm")

    # Keep the rails whole and centred on the cell edges
    for port, centre in (("VSS", 0), ("VDD", HEIGHT)):
        box = pins[port][0]
        assert (box.left, box.right, box.bottom + box.top) == (0, WIDTH, 2 * centre)


@pytest.mark.parametrize("symbol", sorted(BANDS))
def test_band_edges_draw(maj3, tmp_path, symbol):
    for value in BANDS[symbol]:
        print(f"\nmaj3: {symbol} = {value} um at the band edge")
        sizes = {**REFERENCE, symbol: value}
        path = layout.draw(maj3, sizes, tmp_path, "MAJ3_X1", template_path=TEMPLATE)
        check_drawing(read(path, "MAJ3_X1"), ("A", "B", "C", "Y"), WIDTH)


@pytest.mark.parametrize("symbol, side", [(symbol, side) for symbol in sorted(BANDS) for side in ("under", "over")])
def test_outside_band_refused(maj3, tmp_path, symbol, side):
    low, high = BANDS[symbol]
    value = round(low - STEP, 3) if side == "under" else round(high + STEP, 3)
    print(f"\nmaj3: {symbol} = {value} um, one step {side} the band")
    with pytest.raises(LayoutError) as caught:
        layout.draw(maj3, {**REFERENCE, symbol: value}, tmp_path, "MAJ3_X1", template_path=TEMPLATE)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert "MAJ3_X1" in message and f"{symbol} = {round(value * 1000)} nm" in message
    assert not (tmp_path / "MAJ3_X1.gds").exists()


def test_finger_limit(maj3, tmp_path):
    low, high = COUNTS["nf_out"]
    print(f"\nmaj3: nf_out = {high}, the most fingers the row takes, and one more")
    sizes = {**REFERENCE, "nf_out": high}
    sites = cells.sites(maj3.family, sizes)
    path = layout.draw(maj3, sizes, tmp_path, "MAJ3_X1", template_path=TEMPLATE)
    pins = check_drawing(read(path, "MAJ3_X1"), ("A", "B", "C", "Y"), sites * SITE)
    print(f"  {sites} sites, Y pin {pins['Y'][0]}")
    assert sites == maj3.family.SITE_BUDGET

    # sites() gives the width of one more finger, over the budget, and the recipe refuses to draw it
    over = cells.sites(maj3.family, {**sizes, "nf_out": high + 1})
    print(f"  nf_out = {high + 1} needs {over} sites")
    assert over > maj3.family.SITE_BUDGET
    outside = tmp_path / "outside"
    with pytest.raises(FingerError) as caught:
        layout.draw(maj3, {**sizes, "nf_out": high + 1}, outside, "MAJ3_X1", template_path=TEMPLATE)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert "maj3.py" in message and f"nf_out = {high + 1}" in message
    assert not outside.exists()


def test_composite_is_majority(maj3):
    print("\nmaj3: kit composite against the kit's typical Liberty")
    family = maj3.family
    for vector in logic.vectors(family.INPUTS):
        nets = composite_outputs(family, vector)
        expected = logic.evaluate(family.FUNCTIONS["Y"], vector)
        print(f"  {vector}: Y = {nets['Y']}")
        assert nets["Y"] == expected
