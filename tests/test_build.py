"""Build driver tests."""

import importlib.util
import json
import shutil
import subprocess
import sys
from functools import partial
from pathlib import Path

import pytest

from vumaj import build, cells, layout, lef
from vumaj.cells import CellError
from vumaj.layout import kdb
from vumaj.layout.kdb import LayoutError
from vumaj.lef import LefError
from vumaj.template import TemplateError

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "template" / "sg13g2.json"
COMMITTED = [
    ROOT / "template" / "sg13g2.json",
    ROOT / "cells" / "maj3" / "MAJ3_X1.spice",
    ROOT / "cells" / "xor2" / "XOR2_X1.spice",
    ROOT / "cells" / "fa" / "FA_X1.spice",
    ROOT / "cells" / "c2" / "C2R_X1.spice",
    ROOT / "views" / "vumaj.lef",
    ROOT / "views" / "vumaj.v",
    ROOT / "views" / "vumaj_typ_1p20V_25C.lib",
    ROOT / "views" / "vumaj_slow_1p08V_125C.lib",
    ROOT / "views" / "early" / "vumaj_typ_1p20V_25C_early.lib",
    ROOT / "views" / "early" / "vumaj_slow_1p08V_125C_early.lib",
]

# Load the case writer from its source file
spec = importlib.util.spec_from_file_location("build_cases", Path(__file__).parent / "cases" / "build_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


@pytest.fixture(autouse=True)
def committed_unchanged():
    before = {path: path.read_bytes() for path in COMMITTED}
    yield
    for path, content in before.items():
        assert path.read_bytes() == content, f"{path}: committed file changed by the test"


def refused(error_class, call, *words):
    with pytest.raises(error_class) as caught:
        call()
    message = str(caught.value)
    print(f"  refused: {message}")
    for word in words:
        assert str(word) in message, f"message does not name {word}: {message}"
    return message


# Unknown cell

@pytest.mark.parametrize("step", ["all", "layout"])
def test_unknown_cell_stops_build(step):
    print(f"\nbuild: {step} --cell NOSUCH_X1")
    result = subprocess.run([sys.executable, "-m", "vumaj.build", step, "--cell", "NOSUCH_X1"],
                            cwd=ROOT, capture_output=True, text=True)
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert "NOSUCH_X1" in result.stderr
    assert str(cells.CELLS_DIR) in result.stderr
    assert "stage" not in result.stdout, "a stage ran before the cell was looked up"


def test_unknown_cell_lookup():
    print("\nbuild: cells.cell(NOSUCH_X1)")
    refused(CellError, lambda: cells.cell("NOSUCH_X1"), "NOSUCH_X1", cells.CELLS_DIR)


# Size files

def test_good_size_file_in_copied_tree(tmp_path):
    print("\nbuild: copied family tree with the committed size file")
    tree = cases.write_family(tmp_path)
    cell = cells.cell("XOR2_X1", cells_dir=tree)
    print(f"  sizes {cell.sizes}")
    assert cell.sizes == cells.cell("XOR2_X1").sizes
    assert cell.family.SOURCE == tree / "xor2" / "xor2.py"


@pytest.mark.parametrize("case", sorted(cases.SIZE_CASES))
def test_bad_size_file(tmp_path, case):
    print(f"\nbuild: size file case {case}")
    sizes, words = cases.SIZE_CASES[case]
    tree = cases.write_family(tmp_path, sizes)
    sizes_file = tree / "xor2" / "XOR2_X1.toml"
    refused(CellError, lambda: cells.cell("XOR2_X1", cells_dir=tree), sizes_file, words)


@pytest.mark.parametrize("case", sorted(cases.SIZE_CASES))
def test_bad_size_file_stops_build(tmp_path, monkeypatch, capsys, case):
    print(f"\nbuild: main with size file case {case}")
    sizes, words = cases.SIZE_CASES[case]
    tree = cases.write_family(tmp_path, sizes)
    monkeypatch.setattr(cells, "library", partial(cells.library, tree))
    monkeypatch.setattr(build, "BUILD", tmp_path / "build")
    code = build.main(["all"])
    captured = capsys.readouterr()
    print(f"  exit {code}: {captured.err.strip()}")
    assert code != 0
    assert str(tree / "xor2" / "XOR2_X1.toml") in captured.err
    assert words in captured.err
    assert "stage" not in captured.out
    assert not (tmp_path / "build").exists()


def test_undrawable_fingers_stop_draw(tmp_path):
    print("\nbuild: draw a size file whose finger count cannot be drawn")
    tree = cases.write_family(tmp_path, cases.sizes_text(nf_out="3"))
    cell = cells.cell("XOR2_X1", cells_dir=tree)
    out_dir = tmp_path / "gds"
    refused(kdb.FingerError, lambda: layout.draw(cell, out_dir=out_dir, template_path=TEMPLATE),
            tree / "xor2" / "xor2.py", "nf_out = 3")
    assert not out_dir.exists()
    assert issubclass(kdb.FingerError, build.ERRORS), "the build would not stop on it with its message"


# Row template

@pytest.mark.parametrize("case", ["missing", "garbage", "empty"])
def test_bad_template_stops_draw(tmp_path, case):
    print(f"\nbuild: draw with a {case} template")
    path = tmp_path / "sg13g2.json"
    if case == "garbage":
        path.write_text('{"site": {"width": 0.48,, "height"')
    elif case == "empty":
        path.write_text("")
    words = "file not found" if case == "missing" else "not valid JSON"
    cell = cells.cell("XOR2_X1")
    out_dir = tmp_path / "gds"
    refused(TemplateError, lambda: layout.draw(cell, out_dir=out_dir, template_path=path), path, words)
    assert not out_dir.exists()


@pytest.mark.parametrize("case", ["no_site_width", "width_as_text", "no_pin_layer"])
def test_incomplete_template_stops_draw(tmp_path, case):
    print(f"\nbuild: draw with a template of case {case}")
    template = json.loads(TEMPLATE.read_text())
    if case == "no_site_width":
        del template["site"]["width"]
        words = "site.width"
    elif case == "width_as_text":
        template["rails"]["VSS"]["width"] = "0.44"
        words = "rails.VSS.width"
    else:
        del template["layers"]["Metal1.pin"]
        words = "Metal1.pin"
    path = tmp_path / "sg13g2.json"
    path.write_text(json.dumps(template))
    out_dir = tmp_path / "gds"
    refused(LayoutError, lambda: layout.draw(cells.cell("XOR2_X1"), out_dir=out_dir, template_path=path),
            path, words)
    assert not out_dir.exists()


# LEF from a broken GDS

@pytest.fixture(scope="module")
def drawn_gds(tmp_path_factory):
    out_dir = tmp_path_factory.mktemp("drawn")
    return layout.draw(cells.cell("XOR2_X1"), out_dir=out_dir, template_path=TEMPLATE)


def test_lef_from_good_gds(tmp_path, drawn_gds):
    print("\nbuild: LEF from the drawn XOR2_X1")
    out = lef.write([cells.cell("XOR2_X1")], drawn_gds.parent, tmp_path / "vumaj.lef", TEMPLATE)
    text = out.read_text()
    assert "MACRO XOR2_X1" in text and "SIZE 3.84 BY 3.78 ;" in text
    print(f"  {len(text.splitlines())} lines")


@pytest.mark.parametrize("case", ["no_boundary", "no_label_A", "no_label_B", "no_label_Y",
                                  "no_label_VDD", "no_label_VSS"])
def test_lef_refuses_broken_gds(tmp_path, drawn_gds, case):
    print(f"\nbuild: LEF from XOR2_X1 with {case}")
    gds = tmp_path / "gds" / "XOR2_X1.gds"
    if case == "no_boundary":
        cases.write_without(drawn_gds, gds, layer=(189, 4))
        words = ["has no prBoundary"]
    else:
        port = case.removeprefix("no_label_")
        cases.write_without(drawn_gds, gds, label=port)
        words = [f"has no label for port {port}"]
    out = tmp_path / "views" / "vumaj.lef"
    refused(LefError, lambda: lef.write([cells.cell("XOR2_X1")], gds.parent, out, TEMPLATE), gds, *words)
    assert not out.exists()


# make accept

def fill_build(build_dir, skip=None):
    """A build folder holding copies of the committed views, except SKIP."""
    names = []
    for built, committed in build.accepted_pairs(cells.library()):
        relative = built.relative_to(build_dir)
        if str(relative) != skip:
            built.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(committed, built)
        names.append(str(relative))
    return names


ACCEPTED = ["template/sg13g2.json", "cells/FA_X1.spice", "cells/C2R_X1.spice", "cells/MAJ3_X1.spice",
            "cells/XOR2_X1.spice", "views/vumaj.lef",
            "views/vumaj.v", "views/vumaj_typ_1p20V_25C.lib", "views/early/vumaj_typ_1p20V_25C_early.lib",
            "views/vumaj_slow_1p08V_125C.lib", "views/early/vumaj_slow_1p08V_125C_early.lib"]


@pytest.mark.parametrize("missing", ACCEPTED)
def test_accept_refuses_missing_view(tmp_path, monkeypatch, missing):
    print(f"\nbuild: accept with {missing} not built")
    build_dir = tmp_path / "build"
    monkeypatch.setattr(build, "BUILD", build_dir)

    # Fill the build folder with the committed bytes, so a faulty copy changes nothing
    assert sorted(fill_build(build_dir, skip=missing)) == sorted(ACCEPTED)
    refused(CellError, lambda: build.accept(cells.library()), build_dir / missing, "not built")


def test_accept_refuses_empty_build(tmp_path, monkeypatch):
    print("\nbuild: accept with nothing built")
    build_dir = tmp_path / "build"
    monkeypatch.setattr(build, "BUILD", build_dir)
    message = refused(CellError, lambda: build.accept(cells.library()), "not built")
    for relative in ACCEPTED:
        assert str(build_dir / relative) in message
