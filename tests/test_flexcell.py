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


def test_lef_outline_and_pins(drawn):
    print("\nflexcell: LEF outline and pin shapes")
    path, layout, top = drawn
    abstract = flexcell.write_lef(path, NAME)
    text = abstract.read_text()
    print(f"  {abstract}")
    assert text.startswith("# vumaj/layout/flexcell.py")
    assert "SIZE 3.84 BY 3.78 ;" in text
    for port in ("A", "B", "Y", "VDD", "VSS"):
        assert f"  PIN {port}\n" in text, f"{abstract}: no pin {port}"


def test_lef_missing_label(drawn, tmp_path):
    print("\nflexcell: LEF of a cell without the label B")
    path, layout, top = drawn
    copy = db.Layout()
    copy.read(str(path))
    cell = copy.cell(NAME)
    labels = cell.shapes(copy.layer(8, 25))
    for shape in list(labels.each()):
        if shape.is_text() and shape.text_string == "B":
            labels.erase(shape)
    damaged = tmp_path / f"{NAME}.gds"
    copy.write(str(damaged))
    with pytest.raises(FlexcellError) as caught:
        flexcell.write_lef(damaged, NAME)
    print(f"  refused: {caught.value}")
    assert "label B" in str(caught.value)
    assert not damaged.with_suffix(".lef").exists()
