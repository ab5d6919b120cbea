"""c4m-flexcell back end tests."""

from pathlib import Path

import klayout.db as db
import pytest

from vumaj.layout import flexcell
from vumaj.layout.flexcell import FlexcellError

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "template" / "sg13g2.json"
NAME = "XOR2_X1_flex"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = flexcell.draw(NAME, out_dir=tmp_path_factory.mktemp("flexcell"), template=TEMPLATE)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(NAME)
    assert top is not None, f"{path}: no top cell {NAME}"
    return path, layout, top


def test_boundary(drawn):
    print("\nflexcell: prBoundary on 189/4")
    path, layout, top = drawn
    index = layout.find_layer(189, 4)
    assert index is not None, f"{path}: no layer 189/4"
    boundary = db.Region(top.shapes(index)).merged()
    print(f"  {boundary.bbox()}")
    assert boundary.count() == 1 and boundary[0].is_box(), f"{path}: prBoundary is not one rectangle"
    box = boundary.bbox()
    assert box.p1 == db.Point(0, 0) and box.height() == 3780
    assert box.width() % 480 == 0, f"{path}: width {box.width()} nm is not a whole number of sites"


def test_labels(drawn):
    print("\nflexcell: port labels")
    path, layout, top = drawn
    index = layout.find_layer(8, 25)
    assert index is not None, f"{path}: no layer 8/25"
    found = sorted(shape.text_string for shape in top.shapes(index).each() if shape.is_text())
    print(f"  {' '.join(found)}")
    assert found == sorted(["A", "B", "Y", "VDD", "VSS"])


@pytest.mark.parametrize("sizes", [{"wx": 0.6}, {"wn": 0.6, "WP": 0.9}])
def test_unknown_size(tmp_path, sizes):
    print(f"\nflexcell: sizes {sizes}")
    with pytest.raises(FlexcellError) as caught:
        flexcell.draw(NAME, sizes, out_dir=tmp_path, template=TEMPLATE)
    message = str(caught.value)
    print(f"  refused: {message}")
    unknown = next(key for key in sizes if key not in ("wn", "wp"))
    assert NAME in message and repr(unknown) in message
    assert not (tmp_path / f"{NAME}.gds").exists()
