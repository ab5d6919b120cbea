"""Row template tests."""

import importlib.util
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from vumaj import template
from vumaj.template import TemplateError

ROOT = Path(__file__).resolve().parents[1]

# Load the case writer from its source file
spec = importlib.util.spec_from_file_location("template_cases", Path(__file__).parent / "cases" / "template_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

REFERENCE = cases.REFERENCE


def measure_case(directory, **options):
    paths = cases.write_case(directory, **options)
    return template.measure(reference_cells=REFERENCE, **{key: str(path) for key, path in paths.items()})


def fails(directory, **options):
    with pytest.raises(TemplateError) as caught:
        measure_case(directory, **options)
    message = str(caught.value)
    print(f"  failed as expected: {message}")
    return message


def test_plain_case(tmp_path):
    print("\ntemplate: plain case")
    result = measure_case(tmp_path)
    assert result["site"] == {"class": "CORE", "height": 3.78, "name": "CoreSite", "symmetry": "Y", "width": 0.48}
    assert result["rails"]["VSS"] == {"centre_y": 0.0, "overhang": {"left": 0.0, "right": 0.0}, "width": 0.44}
    assert result["rails"]["VDD"]["centre_y"] == 3.78
    assert (result["NWell"]["side_lower"], result["NWell"]["side_upper"]) == (1.75, 4.17)
    assert result["NWell"]["inner_exceptions"] == {}
    assert (result["pSD"]["tap_strip"]["lower"], result["pSD"]["tap_strip"]["upper"]) == (-0.18, 0.18)
    assert (result["pSD"]["pmos_implant"]["lower"], result["pSD"]["pmos_implant"]["upper"]) == (1.76, 3.6)
    assert result["well_ties"]["VSS"]["implant"] == "p+"
    assert result["well_ties"]["VDD"]["implant"] == "n+"
    assert result["well_ties"]["VDD"]["in_nwell"] is True
    assert result["kit_side_clearance"]["Activ"]["distance"] == 0.3
    assert result["kit_side_clearance"]["Cont"]["distance"] == 0.38
    assert result["kit_side_clearance"]["Metal1"]["distance"] == 0.31
    assert result["layers"]["prBoundary"] == [189, 4]


@pytest.mark.parametrize("lower", [1595, 1900])
def test_notched_nwell_is_an_exception(tmp_path, lower):
    print(f"\ntemplate: NWell notch to {lower} nm inside a cell")
    extra = {"case_latch": {"width": 2400, "nwell_notch": (600, 1800, lower)}}
    result = measure_case(tmp_path, extra=extra)
    assert result["NWell"]["inner_exceptions"] == {"case_latch": [lower / 1000]}
    assert (result["NWell"]["side_lower"], result["NWell"]["side_upper"]) == (1.75, 4.17)


def test_notch_just_outside_the_strip_passes(tmp_path):
    print("\ntemplate: notch starting 10 nm from the side")
    extra = {"case_latch": {"width": 2400, "nwell_notch": (10, 1800, 1595)}}
    result = measure_case(tmp_path, extra=extra)
    assert result["NWell"]["inner_exceptions"] == {"case_latch": [1.595]}


def test_notch_inside_the_strip_fails(tmp_path):
    print("\ntemplate: notch starting 9 nm from the side")
    extra = {"case_latch": {"width": 2400, "nwell_notch": (9, 1800, 1595)}}
    message = fails(tmp_path, extra=extra)
    assert "case_latch" in message and "strip" in message


@pytest.mark.parametrize("name", ["case_aaa", "case_zzz"])
def test_side_nwell_disagreement_fails(tmp_path, name):
    print(f"\ntemplate: NWell side edge 1.751 in {name}")
    message = fails(tmp_path, extra={name: {"nwell": (1751, 4170)}})
    assert f"{name} left side has (1.751, 4.17)" in message and "side has (1.75, 4.17)" in message


@pytest.mark.parametrize("odd", [REFERENCE[0], REFERENCE[3]])
def test_rail_width_disagreement_fails(tmp_path, odd):
    print(f"\ntemplate: rail width 0.442 in {odd}")
    message = fails(tmp_path, cells={odd: {"rail_width": 442}})
    assert "rails.VDD.width" in message and f"{odd} has 0.442" in message
    assert re.search(r"case_\w+ has 0\.44(,|$)", message)


def test_reference_cell_without_psd_fails(tmp_path):
    print("\ntemplate: reference cell without pSD")
    message = fails(tmp_path, cells={REFERENCE[2]: {"omit": ("pSD.drawing",)}})
    assert REFERENCE[2] in message and "pSD" in message


@pytest.mark.parametrize("order", [(110, 150), (150, 110)])
def test_side_clearance_takes_the_least(tmp_path, order):
    print(f"\ntemplate: Activ side clearance {order}")
    extra = {"case_one": {"activ_margin": order[0]}, "case_two": {"activ_margin": order[1]}}
    result = measure_case(tmp_path, extra=extra)
    expected = "case_one" if order[0] < order[1] else "case_two"
    assert result["kit_side_clearance"]["Activ"] == {"cell": expected, "distance": 0.11}


@pytest.mark.parametrize("order", [(240, 290), (290, 240)])
def test_nwell_overhang_range(tmp_path, order):
    print(f"\ntemplate: NWell right overhang {order}")
    extra = {"case_one": {"nwell_overhang": (240, order[0])}, "case_two": {"nwell_overhang": (240, order[1])}}
    result = measure_case(tmp_path, extra=extra)
    right = result["NWell"]["kit_overhang"]["right"]
    assert (right["least"], right["greatest"]) == (0.24, 0.29)
    assert right["greatest_cell"] == ("case_two" if order[1] > order[0] else "case_one")


@pytest.mark.parametrize("order", [(70, 80), (80, 70)])
def test_psd_overhang_range(tmp_path, order):
    print(f"\ntemplate: pSD left overhang {order} on two reference cells")
    cells = {REFERENCE[0]: {"psd_overhang": (order[0], 70)}, REFERENCE[1]: {"psd_overhang": (order[1], 70)}}
    result = measure_case(tmp_path, cells=cells)
    left = result["pSD"]["tap_strip"]["overhang"]["left"]
    assert (left["least"], left["greatest"]) == (0.07, 0.08)
    assert left["greatest_cell"] == (REFERENCE[1] if order[1] > order[0] else REFERENCE[0])


def test_tie_partly_under_psd_fails(tmp_path):
    print("\ntemplate: VSS tie half covered by pSD")
    message = fails(tmp_path, cells={REFERENCE[5]: {"psd_tap": (-180, 100)}})
    assert REFERENCE[5] in message and "partly covered" in message


def test_missing_gds_fails(tmp_path):
    print("\ntemplate: missing GDS")
    paths = cases.write_case(tmp_path)
    paths["gds"] = tmp_path / "absent.gds"
    with pytest.raises(TemplateError, match="absent.gds: file not found") as caught:
        template.measure(reference_cells=REFERENCE, **paths)
    print(f"  failed as expected: {caught.value}")


def test_garbage_gds_fails(tmp_path):
    print("\ntemplate: GDS of garbage bytes")
    paths = cases.write_case(tmp_path)
    paths["gds"].write_bytes(bytes(range(256)) * 8)
    with pytest.raises(TemplateError, match="case.gds: cannot be read") as caught:
        template.measure(reference_cells=REFERENCE, **paths)
    print(f"  failed as expected: {caught.value}")


def test_missing_reference_cell_fails(tmp_path):
    print("\ntemplate: reference cell absent from the GDS")
    paths = cases.write_case(tmp_path)
    with pytest.raises(TemplateError, match="case_full.*case.gds|case.gds.*case_full"):
        template.measure(reference_cells=REFERENCE + ("case_full",), **paths)


def test_missing_layer_fails(tmp_path):
    print("\ntemplate: reference cell without NWell")
    message = fails(tmp_path, cells={REFERENCE[4]: {"omit": ("NWell.drawing",)}})
    assert REFERENCE[4] in message and "NWell" in message


@pytest.mark.parametrize("key", ["lef", "tracks", "layers"])
def test_missing_text_input_fails(tmp_path, key):
    print(f"\ntemplate: missing {key} file")
    paths = cases.write_case(tmp_path)
    paths[key].unlink()
    with pytest.raises(TemplateError, match=f"{paths[key].name}: file not found") as caught:
        template.measure(reference_cells=REFERENCE, **paths)
    print(f"  failed as expected: {caught.value}")


@pytest.mark.parametrize(
    "lef, problem",
    [
        ("VERSION 5.7 ;\nEND LIBRARY\n", "no SITE CoreSite"),
        (cases.LEF.replace("0.48 BY", "0.48x BY"), "'0.48x' is not a number"),
        (cases.LEF.replace("    SYMMETRY    Y ;\n", ""), "no SYMMETRY"),
    ],
)
def test_bad_lef_site_fails(tmp_path, lef, problem):
    print(f"\ntemplate: LEF with {problem}")
    message = fails(tmp_path, lef=lef)
    assert "case.lef" in message and problem in message


@pytest.mark.parametrize(
    "line",
    [
        "make_tracks Metal2 -x_offset 0.0 -x_pitch 0.4x -y_offset 0.0 -y_pitch 0.42",
        "make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0",
        "make_tracks Metal2 -x_offset 0.0 -x_pitch 0.0 -y_offset 0.0 -y_pitch 0.42",
        "set tracks Metal2",
    ],
)
def test_garbled_tracks_fail(tmp_path, line):
    print(f"\ntemplate: track line '{line}'")
    tracks = cases.TRACKS.splitlines()[0] + "\n" + line + "\n"
    message = fails(tmp_path, tracks=tracks)
    assert "make_tracks.tcl" in message and "line 2" in message


def test_tracks_without_metal2_fail(tmp_path):
    print("\ntemplate: no Metal2 tracks")
    message = fails(tmp_path, tracks=cases.TRACKS.splitlines()[0] + "\n")
    assert "make_tracks.tcl" in message and "Metal2" in message


def test_layer_properties_without_pSD_fail(tmp_path):
    print("\ntemplate: layer properties without pSD")
    layers = {name: source for name, source in cases.LAYERS.items() if name != "pSD.drawing"}
    message = fails(tmp_path, layers=layers)
    assert "case.lyp" in message and "pSD.drawing" in message


def test_cli_writes_nothing_on_failure(tmp_path):
    print("\ntemplate: command line, good and garbled inputs")
    paths = cases.write_case(tmp_path / "kit")
    out = tmp_path / "out" / "template.json"
    command = [sys.executable, "-m", "vumaj.template", "--out", str(out)] + [
        f"--{key}={path}" for key, path in paths.items()
    ]

    # A kit without the named reference cells must fail
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0 and "sg13g2_inv_1" in run.stderr
    assert not out.exists()

    # Write a good file, then check a failed run leaves it alone
    result = measure_case(tmp_path / "kit")
    template.write(result, out)
    before = out.read_bytes()
    assert before.startswith(b'{"generator": "vumaj/template.py ')
    assert template.load(out) == json.loads(template.dumps(result))
    paths["tracks"].write_text("make_tracks Metal1 -x_offset 0.0 -x_pitch nan -y_offset 0.0 -y_pitch 0.48\n")
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0 and "make_tracks.tcl" in run.stderr
    assert out.read_bytes() == before
    assert [path.name for path in out.parent.iterdir()] == ["template.json"]


def test_kit():
    print("\ntemplate: the kit's own cells")
    result = template.measure()
    text = template.dumps(result)
    assert text == template.dumps(template.measure())
    assert text.splitlines()[0].startswith('{"generator": "vumaj/template.py from the kit')

    assert result["site"]["name"] == "CoreSite"
    assert (result["site"]["width"], result["site"]["height"], result["site"]["symmetry"]) == (0.48, 3.78, "Y")
    for net, centre in (("VSS", 0.0), ("VDD", 3.78)):
        assert (result["rails"][net]["width"], result["rails"][net]["centre_y"]) == (0.44, centre)
    assert (result["NWell"]["side_lower"], result["NWell"]["side_upper"]) == (1.75, 4.17)
    assert result["NWell"]["kit_overhang"]["left"]["least"] == 0.24
    assert min(result["NWell"]["inner_exceptions"]["sg13g2_dlhq_1"]) == 1.595
    assert (result["pSD"]["tap_strip"]["lower"], result["pSD"]["tap_strip"]["upper"]) == (-0.18, 0.18)
    assert (result["pSD"]["pmos_implant"]["lower"], result["pSD"]["pmos_implant"]["upper"]) == (1.76, 3.6)
    assert result["pSD"]["tap_strip"]["overhang"]["right"]["least"] == 0.07
    ties = result["well_ties"]
    assert (ties["VSS"]["lower"], ties["VSS"]["upper"], ties["VSS"]["implant"]) == (-0.15, 0.15, "p+")
    assert (ties["VDD"]["lower"], ties["VDD"]["upper"], ties["VDD"]["implant"]) == (3.63, 3.93, "n+")
    assert ties["VDD"]["overhang"] == ties["VSS"]["overhang"] == {"left": 0.0, "right": 0.0}
    assert result["tracks"]["Metal1"] == {"x_offset": 0.0, "x_pitch": 0.48, "y_offset": 0.0, "y_pitch": 0.48}
    assert result["tracks"]["Metal2"] == {"x_offset": 0.0, "x_pitch": 0.42, "y_offset": 0.0, "y_pitch": 0.42}
    assert result["pins"] == {"drawing": [8, 0], "label": [8, 25], "pin": [8, 2]}
    assert result["boundary"] == [189, 4]
    assert result["kit_cells"] == 84
    print(f"  {len(result['NWell']['inner_exceptions'])} cells move NWell inside, clearance {result['kit_side_clearance']}")
