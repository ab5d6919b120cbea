"""Liberty writer tests."""

import importlib.util
import json
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from vumaj import cells, liberty, sim
from vumaj.characterise import CHAR_DIR, CharacteriseError
from vumaj.liberty import LibertyError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TYPICAL = "typ_1p20V_25C"

# Load the Liberty reader of the tests from its source file
spec = importlib.util.spec_from_file_location("liberty_cases", CASES / "liberty_cases.py")
liberty_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(liberty_cases)


def built(path):
    path = Path(path)
    assert path.is_file(), f"{path} is missing, run make first"
    return path


# Side-state pickers

@pytest.mark.parametrize("values, slowest, quickest", [
    ([1.0, 2.0], 2.0, 1.0),
    ([2.0, 1.0], 2.0, 1.0),
    ([1.5, 1.5], 1.5, 1.5),
])
def test_worst_and_fastest(values, slowest, quickest):
    print(f"\nliberty: worst and fastest of {values}")
    found = liberty.worst(values), liberty.fastest(values)
    print(f"  worst {found[0]}, fastest {found[1]}")
    assert found == (slowest, quickest)


def test_pointwise_picks_each_point_alone():
    print("\nliberty: pointwise on two tables whose larger value changes table from point to point")
    first = [[1.0, 5.0], [2.0, 8.0]]
    second = [[3.0, 4.0], [9.0, 7.0]]
    for tables in ([first, second], [second, first]):
        slowest = liberty.pointwise(tables, liberty.worst)
        quickest = liberty.pointwise(tables, liberty.fastest)
        print(f"  worst {slowest}, fastest {quickest}")
        assert slowest == [[3.0, 5.0], [9.0, 8.0]]
        assert quickest == [[1.0, 4.0], [2.0, 7.0]]


@pytest.mark.parametrize("tables, words", [
    ([], "no table to pick from"),
    ([[[1.0, 2.0], [3.0, 4.0]], [[1.0, 2.0]]], "differ in shape"),
    ([[[1.0, 2.0], [3.0, 4.0]], [[1.0, 2.0], [3.0]]], "differ in shape"),
])
def test_pointwise_refuses_bad_tables(tables, words):
    print(f"\nliberty: pointwise on {tables}")
    with pytest.raises(LibertyError, match=words) as caught:
        liberty.pointwise(tables, liberty.worst)
    print(f"  refused: {caught.value}")


# Writer from the characterisation JSON

def test_writer_runs_without_ngspice(tmp_path, monkeypatch):
    print("\nliberty: main and early files from build/char alone")

    def refuse(*args, **kwargs):
        raise AssertionError("the Liberty writer started ngspice")

    monkeypatch.setattr(sim, "run", refuse)
    corner_names = [corner.name for corner in sim.corners()]
    for cell in cells.library():
        for name in corner_names:
            built(CHAR_DIR / cell.name / f"{name}.json")
    views = tmp_path / "views"
    start = time.monotonic()
    written = liberty.write(cells.library(), corner_names, views, views / "early")
    seconds = time.monotonic() - start
    print(f"  {len(written)} files in {seconds:.2f} s")
    assert seconds < 5
    assert len(written) == 2 * len(corner_names)

    for name in corner_names:
        main, early = liberty.main_path(name, views), liberty.early_path(name, views / "early")
        names = [re.findall(r"^library \((\S+)\)", path.read_text(), re.M) for path in (main, early)]
        print(f"  {main.name}: {names[0]}, {early.name}: {names[1]}")
        assert names == [[f"vumaj_{name}"], [f"vumaj_{name}_early"]]

        # Compare with the files that make wrote from the same JSON
        for path, reference in ((main, liberty.main_path(name)), (early, liberty.early_path(name))):
            assert path.read_text() == built(reference).read_text(), f"{reference} differs, run make first"

    # Check that a vumaj_*.lib glob misses the early files
    found = sorted(path.name for path in views.glob("vumaj_*.lib"))
    print(f"  views/vumaj_*.lib finds {found}")
    assert found == sorted(f"vumaj_{name}.lib" for name in corner_names)


def drop(data, *keys):
    """Delete the entry at that path of keys and indexes."""
    for key in keys[:-1]:
        data = data[key]
    del data[keys[-1]]


@pytest.mark.parametrize("case", ["garbled", "no_arcs", "no_delay_table", "no_corner_temperature", "no_outputs_moved"])
def test_bad_json_fails_with_its_path(tmp_path, case):
    print(f"\nliberty: characterisation JSON case {case}")
    source = built(CHAR_DIR / "XOR2_X1" / f"{TYPICAL}.json")
    path = tmp_path / "char" / "XOR2_X1" / source.name
    path.parent.mkdir(parents=True)
    if case == "garbled":
        path.write_text(source.read_text()[:len(source.read_text()) // 2])
    else:
        data = json.loads(source.read_text())
        keys = {"no_arcs": ("arcs",),
                "no_delay_table": ("arcs", 1, "edges", 0, "delay_ns"),
                "no_corner_temperature": ("corner", "temp"),
                "no_outputs_moved": ("arcs", 1, "switched")}[case]
        drop(data, *keys)
        path.write_text(json.dumps(data, indent=1))

    views = tmp_path / "views"
    with pytest.raises(Exception) as caught:
        liberty.write([cells.cell("XOR2_X1")], [TYPICAL], views, views / "early", tmp_path / "char")
    message = str(caught.value)
    print(f"  {type(caught.value).__name__}: {message}")
    assert isinstance(caught.value, (LibertyError, CharacteriseError)), \
        f"failed with a bare {type(caught.value).__name__}"
    assert str(path) in message
    assert not list(tmp_path.rglob("*.lib"))


# Early file in OpenSTA

INPUT_SLEW = 0.0966
OUTPUT_LOAD = 0.0234


def segment(index, value):
    """Lower end of the index interval used for value, the first or last one outside the index."""
    position = 0
    while position < len(index) - 2 and value > index[position + 1]:
        position += 1
    return position


def lookup(table, slew, load):
    """Bilinear interpolation, extrapolated from the outer intervals as OpenSTA does."""
    index_1, index_2, rows = table
    i, j = segment(index_1, slew), segment(index_2, load)
    x = (slew - index_1[i]) / (index_1[i + 1] - index_1[i])
    y = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - x) * (1 - y) * rows[i][j] + x * (1 - y) * rows[i + 1][j]
            + (1 - x) * y * rows[i][j + 1] + x * y * rows[i + 1][j + 1])


def expected_arrival(path, pick):
    """Arrival at y of two XOR2_X1 in series from a, worked out from the A to Y tables of one file.

    The min analysis takes the least of each capacitance range and the max analysis the greatest."""
    arcs, ranges = liberty_cases.read(path)
    arc = arcs[("XOR2_X1", "Y", "A", "")]
    side = 0 if pick is min else 1
    first = {}
    for edge in ("rise", "fall"):
        load = ranges[("XOR2_X1", "A", edge)][side]
        first[edge] = (lookup(arc[f"cell_{edge}"], INPUT_SLEW, load),
                       lookup(arc[f"{edge}_transition"], INPUT_SLEW, load))

    # Every edge of u1/Y reaches both edges of y, as the arc is non-unate
    ends = [pick(first[edge][0] + lookup(arc[f"cell_{out}"], first[edge][1], OUTPUT_LOAD) for edge in first)
            for out in ("rise", "fall")]
    return pick(ends)


def sta_arrivals(tmp_path, reads, tag):
    """Min and max arrival at y with the libraries read in that order."""
    sta = shutil.which("sta")
    assert sta, "sta is not on PATH"
    script = tmp_path / f"{tag}.tcl"
    listed = " ".join("{" + " ".join(str(part) for part in read) + "}" for read in reads)
    script.write_text(f"set reads [list {listed}]\n"
                      f"set netlist {CASES / 'two_xor2.v'}\n"
                      f"set input_slew {INPUT_SLEW}\n"
                      f"set output_load {OUTPUT_LOAD}\n"
                      f"source {CASES / 'early_min.tcl'}\n")
    command = [sta, "-no_init", "-exit", str(script)]
    print(f"  running {' '.join(command)}")
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    arrivals = dict(re.findall(r"Path Type: (min|max).*?([-\d.]+)\s+data arrival time", output, re.S))
    assert set(arrivals) == {"min", "max"}, output
    return float(arrivals["min"]), float(arrivals["max"])


@pytest.fixture(scope="module")
def libraries():
    main = built(liberty.main_path(TYPICAL))
    early = built(liberty.early_path(TYPICAL))
    return main, early


def test_early_file_read_with_min_after_the_main_file(tmp_path, libraries):
    print("\nliberty: OpenSTA with the main file, then the early file with -min")
    main, early = libraries
    least, greatest = sta_arrivals(tmp_path, [[main], ["-min", early]], "right")
    wanted = expected_arrival(early, min), expected_arrival(main, max)
    main_least = expected_arrival(main, min)
    print(f"  min arrival {least:.6f} ns, early tables give {wanted[0]:.6f} ns "
          f"(the main tables would give {main_least:.6f} ns)")
    print(f"  max arrival {greatest:.6f} ns, main tables give {wanted[1]:.6f} ns")
    assert least == pytest.approx(wanted[0], abs=2e-6)
    assert greatest == pytest.approx(wanted[1], abs=2e-6)
    assert least < main_least - 0.01
    assert least < greatest


# OpenSTA's last plain read_liberty of a cell sets both its min and max tables, without a warning
@pytest.mark.parametrize("order", ["early_then_main", "early_min_then_main", "main_then_early_plain"])
def test_wrong_order_gives_a_wrong_arrival(tmp_path, libraries, order):
    print(f"\nliberty: OpenSTA with the libraries read as {order}")
    main, early = libraries
    reads = {"early_then_main": [[early], [main]],
             "early_min_then_main": [["-min", early], [main]],
             "main_then_early_plain": [[main], [early]]}[order]
    least, greatest = sta_arrivals(tmp_path, reads, order)
    right = expected_arrival(early, min), expected_arrival(main, max)
    print(f"  min {least:.6f} ns, max {greatest:.6f} ns; right order gives {right[0]:.6f} ns and {right[1]:.6f} ns")
    if order == "main_then_early_plain":
        # The early tables replace the main ones for the max analysis too
        assert greatest == pytest.approx(expected_arrival(early, max), abs=2e-6)
        assert greatest < right[1] - 0.01
    else:
        # The main tables replace the early ones for the min analysis
        assert least == pytest.approx(expected_arrival(main, min), abs=2e-6)
        assert least > right[0] + 0.01


# Internal power reader

POWER_GROUP = '''      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( "1, 2", "3, 4" );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( "5, 6", "7, 8" );
        }
      }
'''


def power_file(tmp_path, group):
    path = tmp_path / "power.lib"
    path.write_text("library (case) {\n  cell (CASE_X1) {\n    pin (Y) {\n" + group + "    }\n  }\n}\n")
    return path


def test_power_reader_reads_both_tables(tmp_path):
    print("\nliberty: internal power of one output from one pin")
    found = liberty.powers(power_file(tmp_path, POWER_GROUP))
    print(f"  {found}")
    assert found == {("CASE_X1", "Y", "A", ""): {"rise_power": [[1.0, 2.0], [3.0, 4.0]],
                                                 "fall_power": [[5.0, 6.0], [7.0, 8.0]]}}


def test_power_reader_keeps_each_when(tmp_path):
    print("\nliberty: internal power of one output from one pin in two side states")
    first = POWER_GROUP.replace('"A";', '"A";\n        when : "B";')
    second = POWER_GROUP.replace('"A";', '"A";\n        when : "!B";')
    found = liberty.powers(power_file(tmp_path, first + second))
    print(f"  {sorted(found)}")
    assert sorted(found) == [("CASE_X1", "Y", "A", "!B"), ("CASE_X1", "Y", "A", "B")]


@pytest.mark.parametrize("case, words", [
    ("missing", "not found"),
    ("no_related_pin", "has no related_pin"),
    ("no_fall_power", "lacks a rise_power or fall_power"),
    ("twice", "two internal_power groups"),
    ("bad_number", r"CASE_X1/Y from A: table fall_power has a value that is not a number"),
    ("unclosed", "not closed"),
])
def test_power_reader_refuses(tmp_path, case, words):
    print(f"\nliberty: internal power reader on the case {case}")
    group = {"missing": POWER_GROUP,
             "no_related_pin": POWER_GROUP.replace('        related_pin : "A";\n', ""),
             "no_fall_power": POWER_GROUP.split("        fall_power")[0] + "      }\n",
             "twice": POWER_GROUP * 2,
             "bad_number": POWER_GROUP.replace('"5, 6"', '"5, six"'),
             "unclosed": POWER_GROUP.rstrip("}\n") + "\n"}[case]
    path = power_file(tmp_path, group)
    if case == "missing":
        path.unlink()
    with pytest.raises(LibertyError, match=words) as caught:
        liberty.powers(path)
    print(f"  refused: {caught.value}")


# Internal power shared among outputs

def share_arc(output, state, moved, rise, fall):
    """An arc of S or CO in one side state, its energy a flat table in pJ."""
    table = lambda value: [[value, value], [value, value]]
    return {"pin": "A", "output": output, "state": state, "sense": "positive", "switched": moved,
            "edges": [{"input": "rise", "output": "rise", "energy_pJ": table(rise)},
                      {"input": "fall", "output": "fall", "energy_pJ": table(fall)}]}


def written_powers(tmp_path, lines):
    return liberty.powers(power_file(tmp_path, "\n".join(lines) + "\n"))


def test_power_mean_where_every_state_moves_the_same_outputs(tmp_path):
    print("\nliberty: CO from A, both side states moving S and CO")
    arcs = [share_arc("CO", {"B": 0, "CI": 1}, ["S", "CO"], 0.010, 0.020),
            share_arc("CO", {"B": 1, "CI": 0}, ["S", "CO"], 0.014, 0.030)]
    found = written_powers(tmp_path, liberty.power_lines("A", arcs, [0.1, 0.2], [0.001, 0.002]))
    print(f"  {found}")
    assert list(found) == [("CASE_X1", "Y", "A", "")]
    assert found[("CASE_X1", "Y", "A", "")]["rise_power"][0][0] == pytest.approx(0.012)
    assert found[("CASE_X1", "Y", "A", "")]["fall_power"][1][1] == pytest.approx(0.025)


def test_power_when_the_states_move_different_outputs(tmp_path):
    print("\nliberty: S from A, one side state moving S alone and one moving S and CO")
    arcs = [share_arc("S", {"B": 0, "CI": 0}, ["S"], 0.020, 0.040),
            share_arc("S", {"B": 0, "CI": 1}, ["S", "CO"], 0.011, 0.013)]
    found = written_powers(tmp_path, liberty.power_lines("A", arcs, [0.1, 0.2], [0.001, 0.002]))
    for key, tables in sorted(found.items()):
        print(f"  when {key[3]}: rise {tables['rise_power'][0][0]}, fall {tables['fall_power'][0][0]}")
    assert sorted(found) == [("CASE_X1", "Y", "A", "!B&!CI"), ("CASE_X1", "Y", "A", "!B&CI")]
    assert found[("CASE_X1", "Y", "A", "!B&!CI")]["rise_power"][0][0] == pytest.approx(0.020)
    assert found[("CASE_X1", "Y", "A", "!B&CI")]["fall_power"][1][0] == pytest.approx(0.013)
