"""LEF writer tests."""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from vumaj import lef
from vumaj.lef import LefError

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "template" / "sg13g2.json"

# Load the case writer from its source file
spec = importlib.util.spec_from_file_location("lef_cases", Path(__file__).parent / "cases" / "lef_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def kit_path(*parts):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set, so the kit cannot be read"
    path = Path(pdk_root, "ihp-sg13g2", *parts)
    assert path.is_file(), f"{path}: kit file not found"
    return path


KIT_REF = ("libs.ref", "sg13g2_stdcell")


# Read LEF for the comparisons

def nm(text):
    return round(float(text) * 1000)


def area_nm2(text):
    return round(float(text) * 10**6)


def parse_lef(text, source):
    """Macros of a LEF as dicts, failing on any statement this reader does not know."""
    macros = {}
    macro = pin = None
    skipping = obstruction = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.rstrip(";").split()
        key = words[0]
        where = f"{source} line {number}: {raw.strip()}"

        # Skip the header, property definitions and site
        if macro is None:
            if skipping:
                skipping = key != "END"
            elif key == "MACRO":
                macro = {"name": words[1], "pins": {}, "obs": [], "site": None, "size": None}
                macros[words[1]] = macro
            elif key in ("PROPERTYDEFINITIONS", "SITE"):
                skipping = True
            elif key not in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR") and line != "END LIBRARY":
                raise AssertionError(f"{where}: not understood")
            continue

        # Read the obstruction
        if obstruction:
            if key == "RECT":
                macro["obs"].append(tuple(nm(value) for value in words[1:5]))
            elif line == "END":
                obstruction = False
            elif line != "LAYER Metal1 ;":
                raise AssertionError(f"{where}: not understood")
            continue

        # Read macro statements
        if pin is None:
            if key == "PIN":
                pin = {"rects": [], "gate": None, "diff": None, "shape": None}
                macro["pins"][words[1]] = pin
            elif key == "OBS":
                obstruction = True
            elif key == "SIZE":
                macro["size"] = (nm(words[1]), nm(words[3]))
            elif key == "SITE":
                macro["site"] = words[1]
            elif key in ("CLASS", "ORIGIN", "FOREIGN", "SYMMETRY"):
                macro[key.lower()] = " ".join(words[1:])
            elif key == "END" and words[1:] == [macro["name"]]:
                macro = None
            elif key != "PROPERTY":
                raise AssertionError(f"{where}: not understood")
            continue

        # Read pin statements
        if key in ("DIRECTION", "USE", "SHAPE"):
            pin[key.lower()] = words[1]
        elif key == "ANTENNAGATEAREA":
            pin["gate"] = area_nm2(words[1])
        elif key == "ANTENNADIFFAREA":
            pin["diff"] = area_nm2(words[1])
        elif key == "ANTENNAMODEL":
            assert words[1] == "OXIDE1", where
        elif key == "RECT":
            pin["rects"].append(tuple(nm(value) for value in words[1:5]))
        elif key == "END" and len(words) == 2:
            pin = None
        elif key not in ("PORT", "NETEXPR", "END") and line != "LAYER Metal1 ;":
            raise AssertionError(f"{where}: not understood")
    assert macro is None, f"{source}: macro {macro['name']} has no END"
    return macros


def region(rects):
    result = db.Region()
    for rect in rects:
        result.insert(db.Box(*rect))
    return result.merged()


def one_macro(gds, name, ports):
    layers, site = lef.layer_numbers(TEMPLATE)
    macro = lef.read_macro(gds, name, ports["ports"], ports["inputs"], ports["outputs"], layers, site)
    text = lef.library_text([macro], gds.parent)
    return text, parse_lef(text, f"LEF of {name}")[name]


# Compare kit cells with the kit's LEF

@pytest.fixture(scope="module")
def kit_layout():
    layout = db.Layout()
    layout.read(str(kit_path(*KIT_REF, "gds", "sg13g2_stdcell.gds")))
    return layout


@pytest.fixture(scope="module")
def kit_lef():
    path = kit_path(*KIT_REF, "lef", "sg13g2_stdcell.lef")
    text = path.read_text()
    macros = {}
    for name in cases.KIT_CELLS:
        block = re.search(rf"^MACRO {name}\n.*?^END {name}\n", text, re.MULTILINE | re.DOTALL)
        assert block, f"{path}: no macro {name}"
        macros.update(parse_lef(block.group(0), path))
    return macros


@pytest.mark.parametrize("name", sorted(cases.KIT_CELLS))
def test_kit_cell_matches_kit_lef(tmp_path, kit_layout, kit_lef, name):
    print(f"\nlef: {name} from its own GDS against the kit LEF")
    ports = cases.KIT_CELLS[name]
    gds = cases.copy_kit_cell(kit_layout, name, tmp_path)
    _, ours = one_macro(gds, name, ports)
    theirs = kit_lef[name]

    assert ours["size"] == theirs["size"]
    assert ours["site"] == theirs["site"] == "CoreSite"
    assert (ours["class"], ours["origin"], ours["symmetry"]) == ("CORE", "0 0", "X Y")
    assert sorted(ours["pins"]) == sorted(theirs["pins"])
    for pin_name, pin in ours["pins"].items():
        kit_pin = theirs["pins"][pin_name]
        print(f"  {pin_name}: {pin['direction']} gate {pin['gate']} diff {pin['diff']} nm2, "
              f"kit gate {kit_pin['gate']} diff {kit_pin['diff']}")
        assert (pin["direction"], pin["use"], pin["shape"]) == (kit_pin["direction"], kit_pin["use"], kit_pin["shape"])
        for figure in ("gate", "diff"):
            if kit_pin[figure] is None:
                assert pin[figure] is None, f"{pin_name}: {figure} area written, the kit has none"
            else:
                assert pin[figure] is not None, f"{pin_name}: no {figure} area, the kit has {kit_pin[figure]}"
                assert abs(pin[figure] - kit_pin[figure]) <= 0.01 * kit_pin[figure]
        assert (region(pin["rects"]) ^ region(kit_pin["rects"])).is_empty(), f"{pin_name}: Metal1 differs from the kit"
    assert (region(ours["obs"]) ^ region(theirs["obs"])).is_empty(), "obstruction differs from the kit"


# Check the case cell

def test_case_cell(tmp_path):
    print("\nlef: case inverter with its input joined through poly")
    gds = cases.write_case(tmp_path)
    text, macro = one_macro(gds, cases.CASE_NAME, cases.CASE_PORTS)
    print(text)
    assert text.splitlines()[0].startswith("# vumaj/lef.py")
    assert macro["size"] == (1920, 3780)
    pins = macro["pins"]
    assert list(pins) == ["A", "Y", "VDD", "VSS"]
    assert (pins["A"]["direction"], pins["A"]["gate"], pins["A"]["diff"]) == ("INPUT", cases.CASE_GATE_AREA, None)
    assert (pins["Y"]["direction"], pins["Y"]["gate"], pins["Y"]["diff"]) == ("OUTPUT", None, cases.CASE_DIFF_AREA)
    for name, rects in cases.CASE_PINS.items():
        assert sorted(pins[name]["rects"]) == rects
    assert (pins["VDD"]["use"], pins["VDD"]["shape"]) == ("POWER", "ABUTMENT")
    assert (pins["VSS"]["use"], pins["VSS"]["shape"]) == ("GROUND", "ABUTMENT")
    assert macro["obs"] == [(1500, 2400, 1800, 3000)]


def test_label_on_the_metal_edge_passes(tmp_path):
    print("\nlef: output label on the edge of its Metal1")
    gds = cases.write_case(tmp_path, "label_on_edge")
    _, macro = one_macro(gds, cases.CASE_NAME, cases.CASE_PORTS)
    assert macro["pins"]["Y"]["rects"] == cases.CASE_PINS["Y"]


def test_coordinates_keep_the_nanometre(tmp_path):
    print("\nlef: odd nanometres written exactly")
    assert [lef.microns(value) for value in (0, -220, 1001, 3780, -5, 4000)] == ["0", "-0.22", "1.001", "3.78", "-0.005", "4"]
    assert [lef.square_microns(value) for value in (208000, 1, 2015400)] == ["0.208", "0.000001", "2.0154"]


# Reject bad inputs

BAD = {
    "no_boundary": "no prBoundary",
    "offset_boundary": "lower left corner",
    "wrong_top": "no top cell case_inv",
    "no_label": "no label for port Y",
    "label_past_edge": "label Y at 0.961 1.8 is on no Metal1",
    "split_label": "labels of port A lie on 2 unconnected",
    "short": "ports A and Y are shorted",
    "short_through_poly": "ports A and Y are shorted",
    "slanted": "not Manhattan",
    "fine_grid": "database unit",
    "garbled": "cannot be read",
}


@pytest.mark.parametrize("variant", sorted(BAD))
def test_bad_gds_fails(tmp_path, variant):
    print(f"\nlef: bad case {variant}")
    gds = cases.write_case(tmp_path, variant)
    out = tmp_path / "views" / "vumaj.lef"
    cell = SimpleNamespace(name=cases.CASE_NAME, family=SimpleNamespace(
        PORTS=cases.CASE_PORTS["ports"], INPUTS=cases.CASE_PORTS["inputs"], OUTPUTS=cases.CASE_PORTS["outputs"]))
    with pytest.raises(LefError) as caught:
        lef.write([cell], tmp_path, out, TEMPLATE)
    message = str(caught.value)
    print(f"  failed as expected: {message}")
    assert str(gds) in message
    assert BAD[variant] in message
    assert not out.exists() and not list(out.parent.glob("*")), "a file was left behind"


def test_missing_gds_fails(tmp_path):
    print("\nlef: GDS missing")
    ports = cases.CASE_PORTS
    with pytest.raises(LefError, match=re.escape(f"GDS {tmp_path / 'case_inv.gds'}: file not found")):
        lef.read_macro(tmp_path / "case_inv.gds", cases.CASE_NAME, ports["ports"], ports["inputs"], ports["outputs"],
                       lef.layer_numbers(TEMPLATE)[0])


@pytest.mark.parametrize("ports, problem", [
    (["A", "Y", "VDD"], "has no VSS port"),
    (["A", "Y", "Z", "VDD", "VSS"], "port Z is neither"),
])
def test_bad_port_list_fails(tmp_path, ports, problem):
    print(f"\nlef: port list {ports}")
    gds = cases.write_case(tmp_path)
    with pytest.raises(LefError, match=problem):
        lef.read_macro(gds, cases.CASE_NAME, ports, ["A"], ["Y"], lef.layer_numbers(TEMPLATE)[0])


def test_failed_write_keeps_the_old_file(tmp_path):
    print("\nlef: a failing cell leaves the previous LEF alone")
    out = tmp_path / "vumaj.lef"
    out.write_text("previous\n")
    cases.write_case(tmp_path, "short")
    cell = SimpleNamespace(name=cases.CASE_NAME, family=SimpleNamespace(**{
        key.upper(): value for key, value in cases.CASE_PORTS.items()}))
    with pytest.raises(LefError):
        lef.write([cell], tmp_path, out, TEMPLATE)
    assert out.read_text() == "previous\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["case_inv.gds", "vumaj.lef"]


def test_pin_near_side_fails(tmp_path):
    print("\nlef: case cell whose input pad ends 0.12 um from the right side")
    cases.write_case(tmp_path)
    out = tmp_path / "views" / "vumaj.lef"
    cell = SimpleNamespace(name=cases.CASE_NAME, family=SimpleNamespace(**{
        key.upper(): value for key, value in cases.CASE_PORTS.items()}))
    with pytest.raises(LefError) as caught:
        lef.write([cell], tmp_path, out, TEMPLATE)
    print(f"  failed as expected: {caught.value}")
    assert "cell case_inv: pin A has Metal1 0.12 um from the right side" in str(caught.value)
    assert not out.exists()


# Check the library cell

def test_xor2_x1_from_build(tmp_path):
    gds = ROOT / "build" / "gds" / "XOR2_X1.gds"
    print(f"\nlef: python -m vumaj.lef on {gds}")
    out = tmp_path / "vumaj.lef"
    run = subprocess.run([sys.executable, "-m", "vumaj.lef", "--out", str(out)], cwd=ROOT,
                         capture_output=True, text=True)
    print(run.stdout + run.stderr)
    assert run.returncode == 0, run.stderr
    text = out.read_text()
    assert text.splitlines()[0] == "# vumaj/lef.py from the cell GDS in build/gds; do not edit"
    macros = parse_lef(text, out)
    assert "XOR2_X1" in macros
    assert list(macros) == sorted(macros)
    macro = macros["XOR2_X1"]
    pins = macro["pins"]
    assert sorted(pins) == ["A", "B", "VDD", "VSS", "Y"]
    for name in ("A", "B"):
        assert pins[name]["direction"] == "INPUT" and pins[name]["gate"] > 0
    assert pins["Y"]["direction"] == "OUTPUT" and pins["Y"]["diff"] > 0
    assert (pins["VDD"]["use"], pins["VSS"]["use"]) == ("POWER", "GROUND")


def test_openroad_reads_the_lef(tmp_path):
    print("\nlef: OpenROAD reads the case LEF after the kit's LEF files, as the flow does")
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on PATH"
    gds = cases.write_case(tmp_path)
    text, _ = one_macro(gds, cases.CASE_NAME, cases.CASE_PORTS)
    (tmp_path / "case.lef").write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_lef {kit_path(*KIT_REF, 'lef', 'sg13g2_tech.lef')}\n"
        f"read_lef {kit_path(*KIT_REF, 'lef', 'sg13g2_stdcell.lef')}\n"
        f"read_lef {tmp_path / 'case.lef'}\n"
        "set master [[ord::get_db] findMaster case_inv]\n"
        "puts \"size [$master getWidth] [$master getHeight] [[$master getSite] getName]\"\n"
        "foreach term [$master getMTerms] { puts \"pin [$term getName] [$term getIoType] [$term getSigType]\" }\n")
    run = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                         capture_output=True, text=True)
    output = run.stdout + run.stderr
    print(output)
    assert run.returncode == 0
    assert not re.search(r"\[(WARNING|ERROR)", output), "OpenROAD complained about the LEF"
    assert "size 1920 3780 CoreSite" in output
    for line in ("pin A INPUT SIGNAL", "pin Y OUTPUT SIGNAL", "pin VDD INOUT POWER", "pin VSS INOUT GROUND"):
        assert line in output


def side_case(left, right, use="SIGNAL"):
    """A 4-site macro with one pin box from left to right, in nm."""
    pin = lef.Pin("A", "INPUT", use, [db.Box(left, 1000, right, 1210)])
    return lef.Macro("case_side", "CoreSite", 1920, 3780, [pin])


@pytest.mark.parametrize("left, right, side", [(230, 1000, "left"), (920, 1690, "right")])
def test_pin_just_inside_the_limit_fails(left, right, side):
    print(f"\nlef: pin metal 0.23 um from the {side} side, 0.005 um inside the limit")
    with pytest.raises(LefError) as caught:
        lef.check_sides(side_case(left, right))
    print(f"  refused: {caught.value}")
    assert f"pin A has Metal1 0.23 um from the {side} side" in str(caught.value)


@pytest.mark.parametrize("left, right, side", [(235, 1000, "left"), (920, 1685, "right"), (235, 1685, "both")])
def test_pin_at_the_limit_passes(left, right, side):
    print(f"\nlef: pin metal 0.235 um from the {side} side")
    lef.check_sides(side_case(left, right))


def test_supply_pin_at_the_side_passes():
    print("\nlef: a supply pin may reach the cell sides")
    lef.check_sides(side_case(0, 1920, use="POWER"))
