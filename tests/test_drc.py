"""Kit DRC runner tests"""

import sys
import textwrap
from pathlib import Path

import klayout.db as kdb
import pytest

from vumaj import drc


METAL1 = (8, 0)


def write_gds(path: Path, cells: dict[str, list[tuple[float, float, float, float]]]) -> Path:
    layout = kdb.Layout()
    layout.dbu = 0.001
    layer = layout.layer(*METAL1)
    for name, boxes in cells.items():
        cell = layout.create_cell(name)
        for box in boxes:
            cell.shapes(layer).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


def metal1_pair(gap: float) -> list[tuple[float, float, float, float]]:
    # Two 0.2 um wide lines, narrow enough that only M1.b applies
    return [(3.0, 0.0, 3.2, 1.0), (3.2 + gap, 0.0, 3.4 + gap, 1.0)]


def write_report(path: Path, categories: list[str], items: list[str]) -> Path:
    category_xml = "".join(f"<category><name>{name}</name></category>" for name in categories)
    item_xml = "".join(f"<item><category>{name}</category><cell>top</cell></item>" for name in items)
    path.write_text(
        "<?xml version='1.0' encoding='utf-8'?><report-database><description/>"
        f"<categories>{category_xml}</categories><cells/><items>{item_xml}</items></report-database>"
    )
    return path


def fake_kit_python(path: Path, body: str) -> Path:
    """Write a stand-in for the kit's python that ignores the script and runs body."""
    path.write_text(
        f"#!{sys.executable}\n"
        "import sys\n"
        "from pathlib import Path\n"
        "args = dict(a[2:].split('=', 1) for a in sys.argv[2:] if '=' in a)\n"
        "run_dir = Path(args['run_dir'])\n"
        "stem = Path(args['path']).stem\n"
        "top = args['topcell']\n"
        + textwrap.dedent(body)
    )
    path.chmod(0o755)
    return path


# Runs of the kit deck

def test_metal1_space_just_under_limit_reports_m1b(tmp_path):
    gds = write_gds(tmp_path / "m1_gap.gds", {"m1_gap": [(0.0, 0.0, 1.0, 1.0), *metal1_pair(0.175)]})
    print("running the kit DRC on two Metal1 lines 0.175 um apart")
    result = drc.run(gds, run_dir=tmp_path / "run")
    print(f"took {result.seconds:.1f} s: {result.violations}")
    assert result.violations == {"M1.b": 1}
    assert not result.clean
    assert drc.summary(result.violations)[-1] == "DRC 1 violations"


def test_metal1_square_and_lines_at_limit_are_clean(tmp_path):
    gds = write_gds(tmp_path / "m1_clean.gds", {"m1_clean": [(0.0, 0.0, 1.0, 1.0), *metal1_pair(0.18)]})
    print("running the kit DRC on a 1 um Metal1 square and two lines 0.18 um apart")
    result = drc.run(gds, run_dir=tmp_path / "run")
    print(f"took {result.seconds:.1f} s: {result.violations}")
    assert result.violations == {}
    assert result.clean
    assert result.report.is_file()


# Inputs that must fail

def test_missing_gds_fails(tmp_path):
    missing = tmp_path / "absent.gds"
    with pytest.raises(drc.DrcError, match="absent.gds"):
        drc.run(missing)
    assert drc.main([str(missing)]) == 2


def test_two_top_cells_without_top_fail(tmp_path):
    gds = write_gds(tmp_path / "two.gds", {"first": [(0, 0, 1, 1)], "second": [(0, 0, 1, 1)]})
    with pytest.raises(drc.DrcError, match="2 top cells"):
        drc.run(gds, run_dir=tmp_path / "run")


def test_missing_kit_fails(tmp_path, monkeypatch):
    gds = write_gds(tmp_path / "one.gds", {"one": [(0, 0, 1, 1)]})
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(drc.DrcError, match="nokit.*run_drc.py"):
        drc.run(gds, run_dir=tmp_path / "run")


def test_missing_kit_python_fails(tmp_path, monkeypatch):
    gds = write_gds(tmp_path / "one.gds", {"one": [(0, 0, 1, 1)]})
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "nokit" / "python3"))
    with pytest.raises(drc.DrcError, match="nokit/python3"):
        drc.run(gds, run_dir=tmp_path / "run")


def test_nonzero_exit_without_verdict_fails(tmp_path, monkeypatch):
    gds = write_gds(tmp_path / "one.gds", {"one": [(0, 0, 1, 1)]})
    python = fake_kit_python(tmp_path / "python3", "print('crashed')\nsys.exit(3)\n")
    monkeypatch.setenv("PYTHON_EXE", str(python))
    with pytest.raises(drc.DrcError, match="exit status 3"):
        drc.run(gds, run_dir=tmp_path / "run")


def test_pass_without_report_fails(tmp_path, monkeypatch):
    gds = write_gds(tmp_path / "one.gds", {"one": [(0, 0, 1, 1)]})
    body = """
        for deck in ('main', 'sg13g2_maximal'):
            (run_dir / f'{stem}_{top}_{deck}.log').write_text('')
        print('KLayout DRC Check Passed')
    """
    monkeypatch.setenv("PYTHON_EXE", str(fake_kit_python(tmp_path / "python3", body)))
    with pytest.raises(drc.DrcError, match="one_one_full.lyrdb: DRC report not found"):
        drc.run(gds, run_dir=tmp_path / "run")


def test_stale_report_is_not_read(tmp_path, monkeypatch):
    gds = write_gds(tmp_path / "one.gds", {"one": [(0, 0, 1, 1)]})
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    write_report(run_dir / "one_one_full.lyrdb", ["M1.b"], [])
    body = """
        for deck in ('main', 'sg13g2_maximal'):
            (run_dir / f'{stem}_{top}_{deck}.log').write_text('')
        print('KLayout DRC Check Passed')
    """
    monkeypatch.setenv("PYTHON_EXE", str(fake_kit_python(tmp_path / "python3", body)))
    with pytest.raises(drc.DrcError, match="DRC report not found"):
        drc.run(gds, run_dir=run_dir)


def test_pass_without_extra_deck_fails(tmp_path, monkeypatch):
    gds = write_gds(tmp_path / "one.gds", {"one": [(0, 0, 1, 1)]})
    body = """
        (run_dir / f'{stem}_{top}_main.log').write_text('')
        print('KLayout DRC Check Passed')
    """
    monkeypatch.setenv("PYTHON_EXE", str(fake_kit_python(tmp_path / "python3", body)))
    with pytest.raises(drc.DrcError, match="sg13g2_maximal deck"):
        drc.run(gds, run_dir=tmp_path / "run")


def test_failed_verdict_with_empty_report_fails(tmp_path, monkeypatch):
    gds = write_gds(tmp_path / "one.gds", {"one": [(0, 0, 1, 1)]})
    body = """
        for deck in ('main', 'sg13g2_maximal'):
            (run_dir / f'{stem}_{top}_{deck}.log').write_text('')
        (run_dir / f'{stem}_{top}_full.lyrdb').write_text(
            "<report-database><categories><category><name>M1.b</name></category></categories>"
            "<cells/><items/></report-database>"
        )
        print('KLayout DRC Check Failed')
        sys.exit(1)
    """
    monkeypatch.setenv("PYTHON_EXE", str(fake_kit_python(tmp_path / "python3", body)))
    with pytest.raises(drc.DrcError, match="0 markers"):
        drc.run(gds, run_dir=tmp_path / "run")


# Report parsing

def test_report_counts_rules_in_either_order(tmp_path):
    first = write_report(tmp_path / "a.lyrdb", ["M1.b", "Cnt.d"], ["'M1.b'", "'Cnt.d'", "'M1.b'"])
    second = write_report(tmp_path / "b.lyrdb", ["Cnt.d", "M1.b"], ["'Cnt.d'", "'M1.b'", "'Cnt.d'"])
    assert drc.parse_report(first) == {"Cnt.d": 1, "M1.b": 2}
    assert drc.parse_report(second) == {"Cnt.d": 2, "M1.b": 1}


def test_report_without_items_is_clean(tmp_path):
    assert drc.parse_report(write_report(tmp_path / "a.lyrdb", ["M1.b"], [])) == {}


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "garbled.lyrdb"
    report.write_text("<report-database><categories>")
    with pytest.raises(drc.DrcError, match="garbled.lyrdb: DRC report cannot be parsed"):
        drc.parse_report(report)


def test_report_without_categories_fails(tmp_path):
    with pytest.raises(drc.DrcError, match="no rule categories"):
        drc.parse_report(write_report(tmp_path / "a.lyrdb", [], []))


def test_report_with_unknown_rule_fails(tmp_path):
    report = write_report(tmp_path / "a.lyrdb", ["M1.b"], ["'M1.b'", "'M9.z'"])
    with pytest.raises(drc.DrcError, match="unknown rule \"'M9.z'\""):
        drc.parse_report(report)


def test_missing_report_fails(tmp_path):
    with pytest.raises(drc.DrcError, match="absent.lyrdb: DRC report not found"):
        drc.parse_report(tmp_path / "absent.lyrdb")


def test_summary_lines():
    assert drc.summary({}) == ["DRC CLEAN"]
    assert drc.summary({"M1.b": 2, "Cnt.d": 1}) == ["Cnt.d 1", "M1.b 2", "DRC 3 violations"]
