"""Verilog writer tests."""

import importlib.util
import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from vumaj import cells as library
from vumaj import verilog
from vumaj.verilog import VerilogError

ROOT = Path(__file__).resolve().parents[1]

TYPICAL_LIBERTY = ROOT / "build" / "views" / "vumaj_typ_1p20V_25C.lib"
TIMED_MODELS = ROOT / "build" / "views" / "vumaj.v"

# Load the case families and the Liberty reader of the tests from their source files
spec = importlib.util.spec_from_file_location("verilog_cases", Path(__file__).parent / "cases" / "verilog_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)
spec = importlib.util.spec_from_file_location("liberty_cases", Path(__file__).parent / "cases" / "liberty_cases.py")
liberty_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(liberty_cases)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def run(command, cwd):
    print(f"  running {' '.join(str(part) for part in command)}")
    result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True)
    return result, result.stdout + result.stderr


def python_value(expression, values):
    """The function string evaluated by Python on 0 and 1."""
    text = expression.replace("1'b0", "0").replace("1'b1", "1").replace("!", "~")
    return eval(text, {"__builtins__": {}}, dict(values)) & 1


def library_cells():
    return library.library()


def case_cells(tmp_path):
    return library.library(cases.write_cells(tmp_path / "cells", cases.GOOD))


@pytest.fixture
def built(tmp_path):
    """The library models written by the command line."""
    out = tmp_path / "vumaj.v"
    result, output = run([sys.executable, "-m", "vumaj.verilog", "--out", out], ROOT)
    print(output)
    assert result.returncode == 0, output
    return out


def test_first_line_and_modules(built):
    print("\nverilog: first line, timescale and modules")
    text = built.read_text()
    assert text.splitlines()[0] == "// vumaj/verilog.py from the cell families; do not edit"
    names = [cell.name for cell in library_cells()]
    assert "XOR2_X1" in names
    assert text.count("`timescale 1ns/10ps") == len(names)
    for cell in library_cells():
        ports = [port for port in cell.family.PORTS if port not in ("VDD", "VSS")]
        assert f"module {cell.name} ({', '.join(ports)});" in text
    assert "VDD" not in text and "VSS" not in text


def test_iverilog_reads_without_warnings(built, tmp_path):
    print("\nverilog: iverilog -Wall")
    result, output = run([tool("iverilog"), "-Wall", "-o", tmp_path / "models.vvp", built], tmp_path)
    print(output)
    assert result.returncode == 0 and not output.strip(), output


def test_yosys_reads_without_warnings(built, tmp_path):
    print("\nverilog: yosys read_verilog")
    result, output = run([tool("yosys"), "-p", f"read_verilog {built}"], tmp_path)
    assert result.returncode == 0, output
    warnings = [line for line in output.splitlines() if "warning" in line.lower()]
    assert not warnings, "\n".join(warnings)
    for cell in library_cells():
        assert f"Generating RTLIL representation for module `\\{cell.name}'." in output


def bench_text(cells):
    """Every input vector of every cell, one printed line per vector."""
    lines = ["`timescale 1ns/10ps", "module testbench;"]
    for cell in cells:
        family = cell.family
        prefix = cell.name.lower()
        for name in family.INPUTS:
            lines.append(f"  reg {prefix}_{name};")
        for name in family.OUTPUTS:
            lines.append(f"  wire {prefix}_{name};")
        connections = ", ".join(f".{name}({prefix}_{name})" for name in family.INPUTS + family.OUTPUTS)
        lines.append(f"  {cell.name} {prefix} ({connections});")
    lines += ["  integer vector;", "  initial begin"]
    for cell in cells:
        family = cell.family
        prefix = cell.name.lower()
        inputs = ", ".join(f"{prefix}_{name}" for name in family.INPUTS)
        outputs = ", ".join(f"{prefix}_{name}" for name in family.OUTPUTS)
        pattern = " ".join(["%b"] * len(family.OUTPUTS))
        lines += [
            f"    for (vector = 0; vector < {2 ** len(family.INPUTS)}; vector = vector + 1) begin",
            f"      {{{inputs}}} = vector;",
            "      #1;",
            f"      $display(\"{cell.name} %0d {pattern}\", vector, {outputs});",
            "    end",
        ]
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def test_every_vector_matches_the_function(tmp_path):
    combinational = [cell for cell in library_cells() if not getattr(cell.family, "STATE", None)]
    cells = combinational + case_cells(tmp_path)
    print(f"\nverilog: every vector of {', '.join(cell.name for cell in cells)}")
    models = verilog.write(cells, tmp_path / "models.v")
    bench = tmp_path / "testbench.v"
    bench.write_text(bench_text(cells))
    result, output = run([tool("iverilog"), "-Wall", "-o", tmp_path / "sim.vvp", bench, models], tmp_path)
    assert result.returncode == 0 and not output.strip(), output
    result, output = run([tool("vvp"), "-n", tmp_path / "sim.vvp"], tmp_path)
    assert result.returncode == 0, output

    # Compute the expected lines from the family functions
    expected = []
    for cell in cells:
        family = cell.family
        for bits in itertools.product((0, 1), repeat=len(family.INPUTS)):
            vector = int("".join(map(str, bits)), 2)
            values = dict(zip(family.INPUTS, bits))
            results = [str(python_value(family.FUNCTIONS[name], values)) for name in family.OUTPUTS]
            expected.append(f"{cell.name} {vector} {' '.join(results)}")
    printed = [line for line in output.splitlines() if line.split(" ", 1)[0] in {cell.name for cell in cells}]
    print(f"  {len(printed)} vectors simulated, {len(expected)} expected")
    assert printed == expected


C_ELEMENT_STEPS = [
    # A, B, RESET_B, then Q expected
    (0, 0, 0, 0), (0, 0, 1, 0), (1, 0, 1, 0), (1, 1, 1, 1), (0, 1, 1, 1), (0, 0, 1, 0), (1, 1, 1, 1),
    (1, 1, 0, 0), (1, 0, 0, 0), (1, 0, 1, 0), (1, 1, 1, 1), (1, 0, 1, 1), (1, 1, 0, 0), (1, 1, 1, 1),
]


def test_c_element_model(tmp_path):
    print("\nverilog: the C2R_X1 model through the tile's test sequence, resets and releases")
    cell = next(cell for cell in library_cells() if cell.name == "C2R_X1")
    models = verilog.write([cell], tmp_path / "models.v")
    lines = ["`timescale 1ns/10ps", "module testbench;", "  reg a, b, reset_b;", "  wire q;",
             "  C2R_X1 dut (.A(a), .B(b), .RESET_B(reset_b), .Q(q));", "  initial begin"]
    for a, b, reset_b, _ in C_ELEMENT_STEPS:
        lines += [f"    a = {a}; b = {b}; reset_b = {reset_b};", "    #5;", '    $display("step %b", q);']
    lines += ["    $finish;", "  end", "endmodule"]
    bench = tmp_path / "testbench.v"
    bench.write_text("\n".join(lines) + "\n")
    result, output = run([tool("iverilog"), "-Wall", "-o", tmp_path / "sim.vvp", bench, models], tmp_path)
    assert result.returncode == 0 and not output.strip(), output
    result, output = run([tool("vvp"), "-n", tmp_path / "sim.vvp"], tmp_path)
    assert result.returncode == 0, output
    found = [line.split()[1] for line in output.splitlines() if line.startswith("step")]
    expected = [str(q) for *_, q in C_ELEMENT_STEPS]
    print(f"  Q: {' '.join(found)}")
    assert found == expected


def test_python_value_follows_verilog_precedence():
    print("\nverilog: Python evaluation of the test functions")
    assert python_value("A | B & C ^ D", {"A": 0, "B": 1, "C": 1, "D": 1}) == 0
    assert python_value("!A & ~(B ^ C)", {"A": 0, "B": 1, "C": 1}) == 1
    assert python_value("~A", {"A": 1}) == 0


@pytest.mark.parametrize("fault", sorted(cases.BAD))
def test_bad_family_fails(tmp_path, fault):
    print(f"\nverilog: bad family {fault}")
    family, problem = cases.BAD[fault]
    cells_dir = cases.write_cells(tmp_path / "cells", {"casebad": family})
    source = cells_dir / "casebad" / "casebad.py"
    out = tmp_path / "views" / "vumaj.v"
    with pytest.raises(VerilogError) as caught:
        verilog.write(library.library(cells_dir), out)
    message = str(caught.value)
    print(f"  failed as expected: {message}")
    assert str(source) in message
    assert problem in message
    assert not out.exists()


def test_failed_write_keeps_the_old_file(tmp_path):
    print("\nverilog: a bad family leaves the previous file alone")
    out = tmp_path / "vumaj.v"
    out.write_text("previous\n")
    family, _ = cases.BAD["unknown_pin"]
    cells_dir = cases.write_cells(tmp_path / "cells", {"casebad": family})
    with pytest.raises(VerilogError):
        verilog.write(library.library(cells_dir), out)
    assert out.read_text() == "previous\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cells", "vumaj.v"]


def test_specify_block_goes_before_endmodule(tmp_path):
    print("\nverilog: room for a specify block")
    cell = library.library(cases.write_cells(tmp_path / "cells", {"casexnor": cases.GOOD["casexnor"]}))[0]
    text = verilog.module_text(cell, ["specify", "  (A => Y) = (0.1, 0.1);", "endspecify"])
    print(text)
    body = text.splitlines()
    assert body.index("  specify") > body.index("  assign Y = ~(A ^ B);")
    assert body.index("  endspecify") < body.index("endmodule")
    path = tmp_path / "timed.v"
    path.write_text(text)
    result, output = run([tool("iverilog"), "-Wall", "-o", tmp_path / "timed.vvp", path], tmp_path)
    assert result.returncode == 0 and not output.strip(), output


# Specify delays from the typical Liberty file

def made(path):
    assert path.is_file(), f"{path} is missing, run make first"
    return path


def specify_delays(text):
    """{(module, pin, output): (rise, fall)} of every path delay in the models."""
    found = {}
    for module, body in re.findall(r"^module (\w+)(.*?)^endmodule", text, re.M | re.S):
        for pin, output, rise, fall in re.findall(r"\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);", body):
            found[(module, pin, output)] = (float(rise), float(fall))
    return found


def test_specify_delays_match_the_typical_liberty():
    print(f"\nverilog: specify delays of {TIMED_MODELS.name} against {TYPICAL_LIBERTY.name}")
    arcs, _ = liberty_cases.read(made(TYPICAL_LIBERTY))
    delays = specify_delays(made(TIMED_MODELS).read_text())
    defaults = {key: tables for key, tables in arcs.items() if key[3] == ""}
    assert defaults, f"{TYPICAL_LIBERTY} has no default timing group"
    for (cell, output, pin, _), tables in sorted(defaults.items()):
        wanted = []
        for group in ("cell_rise", "cell_fall"):
            index_1, index_2, rows = tables[group]
            assert (index_1[3], index_2[3]) == (0.3294, 0.0648), f"{cell} {pin} to {output} {group} indexes"
            wanted.append(rows[3][3])
        found = delays.get((cell, pin, output))
        print(f"  {cell} ({pin} => {output}): specify {found}, Liberty at 0.3294 ns and 0.0648 pF {tuple(wanted)}")
        assert found == tuple(wanted)
    assert sorted(delays) == sorted((cell, pin, output) for cell, output, pin, _ in defaults)


@pytest.mark.parametrize("case, words", [
    ("no_B_arc", "no arc from B to Y of XOR2_X1"),
    ("B_arc_with_when_only", "no arc from B to Y of XOR2_X1"),
    ("cell_rise_6x6", "the A to Y arc of XOR2_X1"),
    ("cut_in_a_table", "cannot read"),
    ("library_not_closed", "1 groups are not closed"),
])
def test_bad_liberty_fails_naming_the_arc(tmp_path, case, words):
    print(f"\nverilog: specify delays from a Liberty case {case}")
    text = made(TYPICAL_LIBERTY).read_text()
    broken = {
        "no_B_arc": lambda: liberty_cases.without_arc(text, "B", cell="XOR2_X1"),
        "B_arc_with_when_only": lambda: liberty_cases.with_when(text, "B", "A", cell="XOR2_X1"),
        "cell_rise_6x6": lambda: liberty_cases.shrunk(text, "A", "cell_rise", 6, cell="XOR2_X1"),
        "cut_in_a_table": lambda: text[:text.index("values (", len(text) // 2) + 20],
        "library_not_closed": lambda: text.rstrip().removesuffix("}"),
    }[case]()
    path = tmp_path / "case.lib"
    path.write_text(broken)
    out = tmp_path / "vumaj.v"
    try:
        verilog.write([library.cell("XOR2_X1")], out, liberty_path=path)
    except VerilogError as error:
        message = str(error)
    else:
        written = [line.strip() for line in out.read_text().splitlines() if "=>" in line]
        pytest.fail(f"{case} was accepted and gave {' '.join(written)}")
    print(f"  refused: {message}")
    assert str(path) in message and words in message
    assert not out.exists()
