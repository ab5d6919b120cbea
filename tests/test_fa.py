"""FA recipe tests."""

from pathlib import Path

import pytest

from vumaj import cells, layout, logic
from vumaj.layout.kdb import FingerError, LayoutError

from drawing import HEIGHT, check_drawing, composite_outputs, grid_points, read

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "template" / "sg13g2.json"

# Row and pin figures, in nm
WIDTH = 24 * 480
PORTS = ["A", "B", "CI", "S", "CO"]

# Drawable band of each width in um, with the others at a reference point that is fixed here
# because the sizing loop rewrites the committed sizes
REFERENCE = {"wn_c": 0.56, "wp_c": 0.99, "nf_c": 1, "wn_o": 0.74, "wp_o": 0.99, "nf_o": 2, "wn_x": 0.30,
             "wp_x": 0.40, "wn_i": 0.30, "wp_i": 0.30, "wn_s": 0.40, "wp_s": 0.60}
BANDS = {"wn_c": (0.30, 0.61), "wp_c": (0.30, 0.99), "wn_o": (0.30, 0.96), "wp_o": (0.30, 0.99),
         "wn_x": (0.30, 0.61), "wp_x": (0.30, 0.65), "wn_i": (0.30, 0.61), "wp_i": (0.30, 0.65),
         "wn_s": (0.30, 0.61), "wp_s": (0.30, 0.65)}
STEP = 0.005

# Finger counts that draw, counts that can never be wired, and a count over the site budget
FINGERS = {"nf_c": [1], "nf_o": [1, 2]}
REFUSED = [("nf_c", 2), ("nf_o", 0)]
OVER = {"nf_o": 3}


@pytest.fixture(scope="module")
def fa():
    return cells.cell("FA_X1")


def test_grid_shape(fa):
    family = fa.family
    points = grid_points(family)
    print(f"\nfa: grid of {len(points)} points over {', '.join(family.SYMBOLS)}")
    assert sorted(family.GRID) == sorted(family.SYMBOLS)
    assert 1 < len(points) <= 64
    assert dict(fa.sizes) in points, "the committed sizes are not a grid point"
    for symbol, values in family.GRID.items():
        assert values == sorted(set(values))
        if symbol in FINGERS:
            print(f"  {symbol}: {values}, drawn {FINGERS[symbol]}")
            assert set(values) <= set(FINGERS[symbol]) | ({OVER[symbol]} if symbol in OVER else set())
            continue
        low, high = BANDS[symbol]
        print(f"  {symbol}: {values}, band {low} to {high} um")
        assert low <= values[0] and values[-1] <= high


def test_every_grid_point_draws(fa, tmp_path):
    points = grid_points(fa.family)
    print(f"\nfa: drawing {len(points)} grid points")
    for index, sizes in enumerate(points, 1):
        name = f"FA_X1__g{index:02d}"
        shown = " ".join(f"{symbol}={value}" for symbol, value in sizes.items())
        sites = cells.sites(fa.family, sizes)
        if sites > fa.family.SITE_BUDGET:
            with pytest.raises(LayoutError):
                layout.draw(fa, sizes, tmp_path, name, template_path=TEMPLATE)
            print(f"  {name} {shown}: {sites} sites, over the budget and refused")
            continue
        path = layout.draw(fa, sizes, tmp_path, name, template_path=TEMPLATE)
        pins = check_drawing(read(path, name), PORTS, WIDTH)
        lengths = " ".join(f"{port} {pins[port][0].width()}" for port in PORTS)
        print(f"  {name} {shown}: pins {lengths} nm")


def test_reference_pins(fa, tmp_path):
    print("\nfa: pins at the reference point")
    path = layout.draw(fa, REFERENCE, tmp_path, "FA_X1", template_path=TEMPLATE)
    pins = check_drawing(read(path, "FA_X1"), PORTS, WIDTH)
    for port in PORTS:
        box = pins[port][0]
        print(f"  {port}: {box}, {box.width()} x {box.height()} nm")

    # Keep the rails whole and centred on the cell edges
    for port, centre in (("VSS", 0), ("VDD", HEIGHT)):
        box = pins[port][0]
        assert (box.left, box.right, box.bottom + box.top) == (0, WIDTH, 2 * centre)


@pytest.mark.parametrize("symbol", sorted(BANDS))
def test_band_edges_draw(fa, tmp_path, symbol):
    for value in BANDS[symbol]:
        print(f"\nfa: {symbol} = {value} um at the band edge")
        sizes = {**REFERENCE, symbol: value}
        path = layout.draw(fa, sizes, tmp_path, "FA_X1", template_path=TEMPLATE)
        check_drawing(read(path, "FA_X1"), PORTS, WIDTH)


@pytest.mark.parametrize("symbol, side", [(symbol, side) for symbol in sorted(BANDS) for side in ("under", "over")])
def test_outside_band_refused(fa, tmp_path, symbol, side):
    low, high = BANDS[symbol]
    value = round(low - STEP, 3) if side == "under" else round(high + STEP, 3)
    print(f"\nfa: {symbol} = {value} um, one step {side} the band")
    with pytest.raises(LayoutError) as caught:
        layout.draw(fa, {**REFERENCE, symbol: value}, tmp_path, "FA_X1", template_path=TEMPLATE)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert "FA_X1" in message and f"{symbol} = {round(value * 1000)} nm" in message
    assert not (tmp_path / "FA_X1.gds").exists()


@pytest.mark.parametrize("symbol, count", [(symbol, count) for symbol in FINGERS for count in FINGERS[symbol]])
def test_finger_counts_draw(fa, tmp_path, symbol, count):
    print(f"\nfa: {symbol} = {count}")
    sizes = {**REFERENCE, symbol: count}
    assert cells.sites(fa.family, sizes) * 480 == WIDTH
    path = layout.draw(fa, sizes, tmp_path, "FA_X1", template_path=TEMPLATE)
    check_drawing(read(path, "FA_X1"), PORTS, WIDTH)


@pytest.mark.parametrize("symbol, count", REFUSED)
def test_finger_count_refused(fa, tmp_path, symbol, count):
    print(f"\nfa: {symbol} = {count}, which the row cannot hold")
    with pytest.raises(FingerError) as caught:
        layout.draw(fa, {**REFERENCE, symbol: count}, tmp_path, "FA_X1", template_path=TEMPLATE)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert "FA_X1" in message and f"{symbol} = {count}" in message
    assert not (tmp_path / "FA_X1.gds").exists()


def test_over_budget_refused(fa, tmp_path):
    print("\nfa: nf_o = 2 fills the budget of 24 sites, nf_o = 3 needs 25")
    assert fa.family.SITE_BUDGET == 24
    assert cells.sites(fa.family, {**REFERENCE, "nf_o": 2}) == 24
    sizes = {**REFERENCE, **OVER}
    assert cells.sites(fa.family, sizes) == 25
    with pytest.raises(LayoutError) as caught:
        layout.draw(fa, sizes, tmp_path, "FA_X1", template_path=TEMPLATE)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert "25 sites" in message and "budget of 24" in message
    assert not (tmp_path / "FA_X1.gds").exists()


def test_composite_is_adder(fa):
    print("\nfa: kit composite against the kit's typical Liberty")
    family = fa.family
    for vector in logic.vectors(family.INPUTS):
        nets = composite_outputs(family, vector)
        print(f"  {vector}: S = {nets['S']}, CO = {nets['CO']}")
        for output in family.OUTPUTS:
            assert nets[output] == logic.evaluate(family.FUNCTIONS[output], vector)
