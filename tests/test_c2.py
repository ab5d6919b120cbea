"""C2 recipe tests."""

from pathlib import Path

import pytest

from vumaj import cells, layout
from vumaj.layout.kdb import FingerError, LayoutError

from drawing import HEIGHT, check_drawing, grid_points, read

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
TEMPLATE = ROOT / "template" / "sg13g2.json"

# Row and pin figures in nm
SITE = 480
WIDTH = 9 * SITE
MOST_SITES = 12
SIGNALS = ("A", "B", "RESET_B", "Q")

# Drawable band of each size in um, with the others at a reference point that is fixed here
# because the sizing loop rewrites the committed sizes
REFERENCE = {"wn1": 0.66, "wp1": 0.74, "wn2": 0.46, "wp2": 0.90, "nf_out": 1, "wn_r": 0.55, "wp_r": 0.60}
BANDS = {"wn1": (0.58, 0.915), "wp1": (0.35, 0.845), "wn2": (0.30, 0.55), "wp2": (0.30, 1.075),
         "wn_r": (0.30, 0.96), "wp_r": (0.53, 1.075)}
COUNTS = {"nf_out": (1, 4)}
STEP = 0.005



@pytest.fixture(scope="module")
def c2():
    cell = cells.cell("C2R_X1", CELLS)
    assert cell.folder == CELLS / "c2", f"C2R_X1 was loaded from {cell.folder}"
    return cell


def test_grid_shape(c2):
    family = c2.family
    points = grid_points(family)
    print(f"\nc2: grid of {len(points)} points over {', '.join(family.SYMBOLS)}")
    assert sorted(family.GRID) == sorted(family.SYMBOLS)
    assert 1 < len(points) <= 64
    assert dict(c2.sizes) in points, "the committed sizes are not a grid point"
    for symbol, values in family.GRID.items():
        low, high = {**BANDS, **COUNTS}[symbol]
        print(f"  {symbol}: {values}, band {low} to {high} um")
        assert values == sorted(set(values))
        assert low <= values[0] and values[-1] <= high


def test_every_grid_point_draws(c2, tmp_path):
    points = grid_points(c2.family)
    print(f"\nc2: drawing {len(points)} grid points")
    for index, sizes in enumerate(points, 1):
        name = f"C2R_X1__g{index:02d}"
        path = layout.draw(c2, sizes, tmp_path, name, template_path=TEMPLATE)
        sites = cells.sites(c2.family, sizes)
        pins = check_drawing(read(path, name), SIGNALS, sites * SITE)
        shown = " ".join(f"{symbol}={value}" for symbol, value in sizes.items())
        lengths = " ".join(f"{port} {pins[port][0].width()}" for port in SIGNALS)
        print(f"  {name} {shown}: {sites} sites, pins {lengths} nm")


def test_committed_pins(c2, tmp_path):
    print("\nc2: pins of the committed C2R_X1")
    path = layout.draw(c2, out_dir=tmp_path, template_path=TEMPLATE)
    width = c2.sites * SITE
    pins = check_drawing(read(path, "C2R_X1"), SIGNALS, width)
    for port in SIGNALS:
        box = pins[port][0]
        print(f"  {port}: {box}, {box.width()} x {box.height()} nm")

    # Keep the rails whole and centred on the cell edges
    for port, centre in (("VSS", 0), ("VDD", HEIGHT)):
        box = pins[port][0]
        assert (box.left, box.right, box.bottom + box.top) == (0, width, 2 * centre)


def test_finger_limit(c2, tmp_path):
    _, high = COUNTS["nf_out"]
    print(f"\nc2: nf_out = {high} draws in {MOST_SITES} sites or fewer, nf_out = {high + 1} is refused")
    sizes = {**REFERENCE, "nf_out": high}
    path = layout.draw(c2, sizes, tmp_path, "C2R_X1", template_path=TEMPLATE)
    sites = cells.sites(c2.family, sizes)
    check_drawing(read(path, "C2R_X1"), SIGNALS, sites * SITE)
    assert sites <= MOST_SITES == c2.family.SITE_BUDGET
    print(f"  nf_out = {high}: {sites} sites")

    # sites() gives the width of one more finger, over the budget, and the recipe refuses to draw it
    over = cells.sites(c2.family, {**REFERENCE, "nf_out": high + 1})
    print(f"  nf_out = {high + 1} needs {over} sites")
    assert over > MOST_SITES

    (tmp_path / "C2R_X1.gds").unlink()
    with pytest.raises(FingerError) as caught:
        layout.draw(c2, {**REFERENCE, "nf_out": high + 1}, tmp_path, "C2R_X1", template_path=TEMPLATE)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert f"nf_out = {high + 1}" in message and "c2.py" in message
    assert not (tmp_path / "C2R_X1.gds").exists()


@pytest.mark.parametrize("symbol", sorted(BANDS))
def test_band_edges_draw(c2, tmp_path, symbol):
    for value in BANDS[symbol]:
        print(f"\nc2: {symbol} = {value} um at the band edge")
        sizes = {**REFERENCE, symbol: value}
        path = layout.draw(c2, sizes, tmp_path, "C2R_X1", template_path=TEMPLATE)
        check_drawing(read(path, "C2R_X1"), SIGNALS, WIDTH)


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
