"""Sizing loop tests."""

import csv
import json
import math
import os
import re
import shutil
import subprocess
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import pytest

from vumaj import cells, extract, liberty, scoring, sim, sizing
from vumaj.sizing import Candidate, SizingError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
NAME = "XORCASE_X1"
BUDGET_NAME = "BUDGETCASE_X1"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" \
    / "sg13g2_stdcell_typ_1p20V_25C.lib"


def made(index, delay, energy, area):
    candidate = Candidate(index, f"C{index}", {}, Path("."))
    candidate.delay_ps, candidate.energy_fJ, candidate.area_um2 = delay, energy, area
    candidate.status = "scored"
    return candidate


def names(candidates):
    return [candidate.name for candidate in candidates]


def read_front(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


# Front and choice

@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_pareto_unequal_values(order):
    print(f"\nsizing: front of three candidates, {order}")
    first, second, third = made(1, 100, 10, 5), made(2, 90, 12, 5), made(3, 110, 12, 5)
    given = [first, second, third] if order == "as given" else [third, second, first]
    front = sizing.pareto(given)
    print(f"  front: {names(front)}")
    assert sorted(names(front)) == ["C1", "C2"]


def test_pareto_tie():
    print("\nsizing: two candidates with equal scores both stay on the front")
    first, second = made(1, 100, 10, 5), made(2, 100, 10, 5)
    assert names(sizing.pareto([first, second])) == ["C1", "C2"]


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_choice_least_product(order):
    print(f"\nsizing: choice by the least product, {order}")
    first, second = made(1, 100, 10, 5), made(2, 90, 12, 5)
    given = [first, second] if order == "as given" else [second, first]
    chosen = sizing.choose(given)
    print(f"  chose {chosen.name}")
    assert chosen.name == "C1"


def test_empty_front_refused():
    print("\nsizing: no choice from an empty front")
    with pytest.raises(SizingError):
        sizing.choose([])


# Choice under the composite's energy

@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_bound_excludes_a_point_just_over(order):
    print(f"\nsizing: a faster point at 38.60 fJ against a bound of 38.59 fJ, {order}")
    fast, slow = made(1, 90, 38.60, 5), made(2, 100, 38.0, 5)
    given = [fast, slow] if order == "as given" else [slow, fast]
    chosen = sizing.choose_under_bound(given, 38.59)
    print(f"  chose {chosen.name}")
    assert chosen is slow


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_bound_accepts_a_point_at_the_bound(order):
    print(f"\nsizing: a faster point at exactly the bound of 38.59 fJ, {order}")
    fast, slow = made(1, 90, 38.59, 5), made(2, 100, 38.0, 5)
    given = [fast, slow] if order == "as given" else [slow, fast]
    chosen = sizing.choose_under_bound(given, 38.59)
    print(f"  chose {chosen.name}")
    assert chosen is fast


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_bound_delay_tie(order):
    print(f"\nsizing: two points at 90 ps under the bound, 38.2 and 38.1 fJ, and a later twin of the second, {order}")
    first, second, twin = made(1, 90, 38.2, 5), made(2, 90, 38.1, 6), made(3, 90, 38.1, 4)
    given = [first, second, twin] if order == "as given" else [twin, second, first]
    chosen = sizing.choose_under_bound(given, 38.59)
    print(f"  chose {chosen.name}")
    assert chosen is second


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_bound_with_no_point_under(order):
    print(f"\nsizing: a front of 38.60 and 39.20 fJ against a bound of 38.59 fJ, {order}")
    given = [made(1, 90, 39.2, 5), made(2, 100, 38.60, 5)]
    with pytest.raises(SizingError) as caught:
        sizing.choose_under_bound(given if order == "as given" else given[::-1], 38.59)
    message = str(caught.value)
    print(f"  stopped: {message}")
    assert "38.59 fJ" in message and "38.6 fJ (C2)" in message


@pytest.mark.parametrize("bound", [math.nan, -1.0, 0, "38.59", True, None])
def test_garbled_bound_refused(bound):
    print(f"\nsizing: an energy bound of {bound!r}")
    with pytest.raises(SizingError) as caught:
        sizing.choose_under_bound([made(1, 90, 38.0, 5)], bound)
    print(f"  refused: {caught.value}")


def test_empty_front_under_a_bound_refused():
    print("\nsizing: no choice under a bound from an empty front")
    with pytest.raises(SizingError):
        sizing.choose_under_bound([], 38.59)


# Grids

def test_grid_of_64_accepted():
    grid = {"wn": [0.1 * value for value in range(1, 9)], "wp": [0.2 * value for value in range(1, 9)]}
    found = sizing.points(grid, ["wn", "wp"], "case")
    print(f"\nsizing: a grid of {len(found)} candidates is accepted")
    assert len(found) == 64
    assert found[0] == {"wn": 0.1, "wp": 0.2} and found[1]["wn"] == 0.1


def test_grid_of_65_refused():
    print("\nsizing: a grid of 65 candidates is refused")
    grid = {"wn": [0.1 * value for value in range(1, 14)], "wp": [0.2 * value for value in range(1, 6)]}
    with pytest.raises(SizingError) as caught:
        sizing.points(grid, ["wn", "wp"], "case")
    print(f"  refused: {caught.value}")
    assert "65" in str(caught.value)


@pytest.mark.parametrize("grid", [{"wn": [0.4]}, {"wn": [0.4], "wp": [0.9], "wx": [1]}, {"wn": [], "wp": [0.9]},
                                  {"wn": ["wide"], "wp": [0.9]}], ids=["missing", "unknown", "empty", "text"])
def test_bad_grid_refused(grid):
    print(f"\nsizing: grid {grid} refused")
    with pytest.raises(SizingError) as caught:
        sizing.points(grid, ["wn", "wp"], "case")
    print(f"  refused: {caught.value}")


def test_garbled_grid_file(tmp_path):
    path = tmp_path / "grid.toml"
    path.write_text("[grid\nwn = [0.4")
    print("\nsizing: a grid file that is not TOML")
    with pytest.raises(SizingError) as caught:
        sizing.read_grid(path)
    print(f"  refused: {caught.value}")
    assert str(path) in str(caught.value)


def test_status_counts():
    print("\nsizing: a front file of one scored, one infeasible and two dropped rows")
    rows = [{"candidate": "C1", "status": "scored"}, {"candidate": "C2", "status": "dropped"},
            {"candidate": "C3", "status": "infeasible"}, {"candidate": "C4", "status": "dropped"}]
    assert sizing.status_counts(rows, "case.csv") == {"scored": 1, "infeasible": 1, "dropped": 2}


def test_garbled_status_refused():
    print("\nsizing: a front file row whose status is garbled")
    with pytest.raises(SizingError) as caught:
        sizing.status_counts([{"candidate": "C1", "status": "scorde"}], "case.csv")
    print(f"  refused: {caught.value}")
    assert "case.csv" in str(caught.value) and "C1" in str(caught.value)


# Reading signoff's verdict on a candidate

PASSING = {"drc": [{"name": "CASE_X1", "status": "pass", "text": "no violation"}],
           "lvs": [{"name": "CASE_X1", "status": "pass", "text": "10 devices and 5 ports match"},
                   {"name": "CASE_X1/port_order", "status": "pass", "text": "as the LEF's pins"}]}


def judged(tmp_path, monkeypatch, checks, status=0):
    """judge() on a candidate whose signoff run is stubbed to write the given checks and exit with status."""
    candidate = Candidate(1, "CASE_X1", {}, tmp_path / "c001")
    candidate.folder.mkdir()
    candidate.status = "scored"

    def run(command, **_):
        out = Path(command[command.index("--out") + 1])
        out = out if out.is_absolute() else sizing.ROOT / out
        out.mkdir(parents=True)
        if checks is not None:
            (out / "report.json").write_text(json.dumps({"checks": {name: {"items": items}
                                                                    for name, items in checks.items()}}))
        return subprocess.CompletedProcess(command, status, "", "")

    monkeypatch.setattr(sizing.subprocess, "run", run)
    return sizing.judge(candidate)


def test_judge_clean(tmp_path, monkeypatch):
    print("\nsizing: a candidate whose DRC and LVS items all pass")
    candidate = judged(tmp_path, monkeypatch, PASSING)
    assert (candidate.status, candidate.checks) == ("scored", "clean")


@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_judge_drops_on_a_failed_item(tmp_path, monkeypatch, check):
    print(f"\nsizing: a candidate with one failed {check} item")
    checks = {name: [dict(item) for item in items] for name, items in PASSING.items()}
    checks[check][0].update(status="fail", text="the case's own failure")
    candidate = judged(tmp_path, monkeypatch, checks, status=1)
    print(f"  {candidate.status}: {candidate.reason}")
    assert candidate.status == "dropped" and candidate.checks == f"{check} CASE_X1"
    assert "the case's own failure" in candidate.reason


@pytest.mark.parametrize("case", ["no_lvs", "empty_drc", "error_item", "no_report", "exit_2", "pass_but_exit_1"])
def test_judge_stops_when_signoff_cannot_judge(tmp_path, monkeypatch, case):
    print(f"\nsizing: a signoff run that cannot judge the candidate ({case})")
    checks = {name: [dict(item) for item in items] for name, items in PASSING.items()}
    status = 0
    if case == "no_lvs":
        del checks["lvs"]
    elif case == "empty_drc":
        checks["drc"] = []
    elif case == "error_item":
        checks["lvs"][0]["status"] = "error"
    elif case == "no_report":
        checks = None
    elif case == "exit_2":
        status = 2
    else:
        status = 1
    with pytest.raises(SizingError) as caught:
        judged(tmp_path, monkeypatch, checks, status)
    print(f"  stopped: {caught.value}")
    assert "CASE_X1" in str(caught.value) and "signoff.log" in str(caught.value)


# Loop runs on the case family

@pytest.fixture(scope="module")
def driver():
    return extract.extract([scoring.DRIVER])[scoring.DRIVER]


def run_loop(tmp_path, variants):
    return sizing.size(NAME, {"variant": variants}, CASES, tmp_path / "out", tmp_path / "run", workers=4,
                       command="tests/test_sizing.py")


def test_extracted_choice(tmp_path, driver):
    print("\nsizing: two candidates that rank one way by schematic delay and the other by extracted delay")
    candidates, front, chosen = run_loop(tmp_path, [4, 5])
    first, second = candidates
    for candidate in candidates:
        print(f"  {candidate.name}: extracted {candidate.delay_ps:.2f} ps, schematic {candidate.schematic_delay_ps:.2f} "
              f"ps, {candidate.energy_fJ:.3f} fJ, {candidate.area_um2:.3f} um2")
    assert (first.delay_ps - second.delay_ps) * (first.schematic_delay_ps - second.schematic_delay_ps) < 0, \
        "the case no longer ranks the two candidates differently by schematic and extracted delay"

    # Simulate every arc of both extracted netlists again
    again = []
    for candidate in candidates:
        netlist = candidate.folder / "build" / "extracted" / f"{candidate.name}.spice"
        target = scoring.Target(candidate.name, (str(netlist),), ("A", "B"), ("Y",), (("Y", "A ^ B"),))
        result = scoring.score(target, sim.corner(sizing.CORNER), driver, tmp_path / "again" / candidate.name)
        recorded = {sizing.arc_key(arc): arc["delay_ps"] for arc in candidate.arcs}
        fresh = {sizing.arc_key(arc): arc["delay_ps"] for arc in result["arcs"]}
        assert sorted(recorded) == sorted(fresh)
        for key, value in fresh.items():
            assert abs(recorded[key] - value) <= 0.001 * value, f"{candidate.name} {key}: {recorded[key]} against {value}"
        again.append((candidate.name, (result["delay_ps"], result["energy_fJ"], candidate.area_um2)))
        print(f"  {candidate.name} again: {result['delay_ps']:.2f} ps, {result['energy_fJ']:.3f} fJ")

    # Recompute the front and the choice from the fresh figures, apart from the loop's own code
    # The case family chooses by delay times area
    front_again = [(name, scores) for name, scores in again
                   if not any(all(x <= y for x, y in zip(other, scores)) and other != scores for _, other in again)]
    expected = min(front_again, key=lambda entry: entry[1][0] * entry[1][2])[0]
    print(f"  the loop chose {chosen.name}; the fresh figures choose {expected}")
    assert chosen.name == expected, f"the loop chose {chosen.name}, the re-simulated figures choose {expected}"
    written = tomllib.loads((tmp_path / "out" / f"{NAME}.toml").read_text())
    assert written["chosen"]["candidate"] == expected
    assert written["chosen"]["choice"] == ["delay_ps", "area_um2"]
    assert written["sizes"] == next(candidate.sizes for candidate in candidates if candidate.name == expected)


def test_adder_picked_by_ripple_path(tmp_path):
    print("\nsizing: two adders that rank one way by slowest arc and the other way by ripple path")
    candidates, front, chosen = sizing.size("FACASE_X1", {"variant": [1, 2]}, CASES, tmp_path / "out", tmp_path / "run",
                                            workers=8, command="tests/test_sizing.py")
    for candidate in candidates:
        print(f"  {candidate.name}: ripple {candidate.delay_ps:.1f} ps, slowest arc "
              f"{candidate.parts['slowest_arc_ps']:.1f} ps, {candidate.energy_fJ:.2f} fJ")
    first, second = candidates
    by_ripple = sorted(candidates, key=lambda candidate: candidate.delay_ps)
    by_arc = sorted(candidates, key=lambda candidate: candidate.parts["slowest_arc_ps"])
    assert names(by_ripple) != names(by_arc), "the case no longer ranks the pair differently"

    # The choice follows the ripple path, and the slowest arc would have chosen the other
    ripple_choice = min(candidates, key=lambda candidate: candidate.delay_ps * candidate.energy_fJ * candidate.area_um2)
    arc_choice = min(candidates, key=lambda candidate: candidate.parts["slowest_arc_ps"] * candidate.energy_fJ
                     * candidate.area_um2)
    print(f"  chose {chosen.name}; by ripple path {ripple_choice.name}, by slowest arc {arc_choice.name}")
    assert ripple_choice is not arc_choice
    assert chosen is ripple_choice


def test_infeasible_and_dropped(tmp_path):
    print("\nsizing: a candidate whose extraction fails, and one with a Metal1 spacing error")
    candidates, front, chosen = run_loop(tmp_path, [1, 2, 3])
    by_name = {candidate.name: candidate for candidate in candidates}
    spacing, width = by_name[f"{NAME}__c002"], by_name[f"{NAME}__c003"]
    print(f"  c002: {spacing.status}, {spacing.reason}")
    print(f"  c003: {width.status}, {width.reason[:100]}")

    # The spacing flaw was on the front before DRC: it beats c001 in energy
    assert spacing.energy_fJ < by_name[f"{NAME}__c001"].energy_fJ
    assert spacing.status == "dropped" and "drc M1.b" in spacing.checks
    assert width.status == "infeasible" and width.reason.startswith("extraction:")
    assert math.isnan(width.delay_ps) and math.isnan(width.energy_fJ)
    assert names(front) == [f"{NAME}__c001"] and chosen.name == f"{NAME}__c001"

    # Every candidate stays in the report with its reason
    rows = {row["candidate"]: row for row in read_front(tmp_path / "out" / f"{NAME}.front.csv")}
    assert rows[f"{NAME}__c002"]["status"] == "dropped" and "M1.b" in rows[f"{NAME}__c002"]["reason"]
    assert rows[f"{NAME}__c003"]["status"] == "infeasible" and rows[f"{NAME}__c003"]["delay_ps"] == ""

    # The report counts each candidate once and names the run's own choice
    report = sizing.report([NAME], tmp_path / "sizing.md", runs_dir=tmp_path / "out", cells_dir=CASES)
    text = report.read_text()
    print("  report: " + next(line for line in text.splitlines() if line.startswith("The run")))
    assert "scored 1 candidates. Of the others, 1 could not be drawn, extracted or simulated, and 1 were dropped" in text
    assert "The choice took the least product of delay score and area." in text


def test_missing_lef_stops_the_loop(tmp_path, monkeypatch):
    print("\nsizing: a front member whose LEF is missing stops the loop with the log path")
    real = sizing.lef.write

    def no_lef(chosen, gds_dir, out_path, *rest):
        real(chosen, gds_dir, out_path, *rest)
        Path(out_path).unlink()

    monkeypatch.setattr(sizing.lef, "write", no_lef)
    with pytest.raises(SizingError) as caught:
        run_loop(tmp_path, [1])
    message = str(caught.value)
    print(f"  stopped: {message}")
    assert "signoff.log" in message
    log = Path(message.rsplit("see ", 1)[1])
    assert log.is_file() and "lef" in log.read_text().lower()
    assert not (tmp_path / "out" / f"{NAME}.toml").exists()


def test_driver_effect(tmp_path, driver):
    print("\nsizing: delay through the driver against an ideal ramp plus the driver's delay from the kit's Liberty")
    cell = cells.cell(NAME, CASES)
    candidate = Candidate(1, f"{NAME}__d001", {"variant": 1}, tmp_path / "d001")
    sizing.evaluate(cell, candidate, driver, sim.corner(sizing.CORNER))
    assert candidate.status == "scored", candidate.reason
    slowest = max(candidate.arcs, key=lambda arc: arc["delay_ps"])
    assert slowest["delay_ps"] == candidate.delay_ps

    # The kit inverter into the measured pin capacitance, its input at the 96.6 ps ramp
    groups = liberty.parse(KIT_LIB.read_text(), KIT_LIB)[0][3]
    inverter = next(group for group in groups if group[0] == "cell" and group[1] == "sg13g2_inv_1")
    output = next(group for group in inverter[3] if group[0] == "pin" and group[1] == "Y")
    timing = next(group for group in output[3] if group[0] == "timing")
    edge = slowest["pin_edge"]
    pin = candidate.capacitance_fF[slowest["pin"]] / 1000
    table = {group[0]: group for group in timing[3]}
    driver_delay = interpolate(table[f"cell_{edge}"], 0.0966, pin) * 1000
    driver_slew = interpolate(table[f"{edge}_transition"], 0.0966, pin)

    # The cell alone, its pin driven by a ramp of the driver's output slew
    netlist = candidate.folder / "build" / "extracted" / f"{candidate.name}.spice"
    target = scoring.Target(candidate.name, (str(netlist),), ("A", "B"), ("Y",), (("Y", "A ^ B"),))
    ideal = scoring.score(target, sim.corner(sizing.CORNER), driver, tmp_path / "ideal", driven=False,
                          slew_ns=driver_slew)
    same = next(arc for arc in ideal["arcs"] if arc["pin"] == slowest["pin"] and arc["state"] == slowest["state"]
                and arc["pin_edge"] == edge)
    expected = same["delay_ps"] + driver_delay
    print(f"  slowest arc {slowest['pin']} {edge} {slowest['state']}: through the driver {slowest['delay_ps']:.1f} ps; "
          f"ideal ramp of {driver_slew * 1000:.1f} ps {same['delay_ps']:.1f} ps + driver {driver_delay:.1f} ps "
          f"= {expected:.1f} ps")
    assert abs(slowest["delay_ps"] - expected) <= 0.10 * expected


def interpolate(table, slew, load):
    index_1 = [float(value) for value in table[2]["index_1"][0].strip('"').split(",")]
    index_2 = [float(value) for value in table[2]["index_2"][0].strip('"').split(",")]
    values = liberty.values_of(table)
    row = index_1.index(slew)
    assert index_2[0] <= load <= index_2[-1], f"load {load} pF off the table"
    column = max(position for position, value in enumerate(index_2[:-1]) if value <= load)
    share = (load - index_2[column]) / (index_2[column + 1] - index_2[column])
    return values[row][column] * (1 - share) + values[row][column + 1] * share


# Site budget and energy bound in the loop, on the budget case family

@pytest.fixture
def stubbed(monkeypatch):
    """The loop with its extraction, scores, signoff and composite stubbed, and every drawing recorded.

    Each scored candidate takes 100 ps and the energy given for it in figures, 38.59 fJ unless told.
    """
    state = SimpleNamespace(drawn=[], energies={}, bound=38.59)
    real = sizing.layout.draw

    def draw(cell, sizes, *rest, **options):
        state.drawn.append(sizes["variant"])
        return real(cell, sizes, *rest, **options)

    def extract(names, config=None, root=None):
        return {name: Path(root) / "build" / "extracted" / f"{name}.spice" for name in names}

    def score(target, corner, driver, folder, workers=None):
        return {"delay_ps": 100.0, "energy_fJ": state.energies.get(target.name, 38.59),
                "capacitance_fF": {"A": 5.0, "B": 5.0}, "arcs": []}

    def judge(candidate):
        candidate.checks = "clean"
        return candidate

    monkeypatch.setattr(sizing.layout, "draw", draw)
    monkeypatch.setattr(sizing.extract, "extract", extract)
    monkeypatch.setattr(sizing, "extract_driver", lambda folder: Path(folder) / "driver.spice")
    monkeypatch.setattr(sizing, "scorer", lambda family: score)
    monkeypatch.setattr(sizing, "judge", judge)
    monkeypatch.setattr(sizing, "composite_energy", lambda *arguments: state.bound)
    return state


def budget_run(tmp_path, variants):
    return sizing.size(BUDGET_NAME, {"variant": variants}, CASES, tmp_path / "out", tmp_path / "run", workers=2,
                       command="tests/test_sizing.py")


@pytest.mark.parametrize("stop, words", [(2, "cannot be wired"), (5, "nf_out = 1.5")],
                         ids=["preflight_at_24_sites", "sites_call"])
def test_unwired_count_stops_the_loop(tmp_path, stubbed, stop, words):
    print(f"\nsizing: variant {stop}, whose finger count can never be wired, stops the loop")
    with pytest.raises(SizingError) as caught:
        budget_run(tmp_path, [1, stop])
    message = str(caught.value)
    print(f"  stopped: {message}")
    print(f"  drawn: {stubbed.drawn}")
    assert f"{BUDGET_NAME}__c002" in message and words in message and "over the budget" not in message
    assert not (tmp_path / "out").exists()
    assert not (tmp_path / "run" / BUDGET_NAME / "c001").exists()

    # The sites of every point come before any drawing
    assert stubbed.drawn == ([1, 2] if stop == 2 else [])


def test_over_budget_and_undrawable(tmp_path, stubbed):
    print("\nsizing: a point of 25 sites over a budget of 24, and a point whose AOI21 NMOS takes no contact")
    candidates, front, chosen = budget_run(tmp_path, [1, 3, 4])
    drawn, over, narrow = candidates
    for candidate in candidates:
        print(f"  {candidate.name}: {candidate.status}, {candidate.sites} sites, {candidate.reason[:90]}")
    print(f"  drawn: {stubbed.drawn}")

    # The point over the budget is never drawn
    assert over.status == "infeasible" and over.sites == 25
    assert over.reason == "needs 25 sites, over the budget of 24"
    assert 3 not in stubbed.drawn and 4 in stubbed.drawn
    assert not over.folder.exists()
    assert not (tmp_path / "run" / BUDGET_NAME / "preflight" / f"{over.name}.gds").exists()

    # The undrawable width fails as a candidate, and the loop goes on
    assert narrow.status == "infeasible" and narrow.sites == 8
    assert narrow.reason.startswith("drawing:") and "wn_out = 200 nm is narrower than one contact" in narrow.reason
    assert chosen is drawn and names(front) == [drawn.name]

    # Every row gives its sites and reason
    rows = {row["candidate"]: row for row in read_front(tmp_path / "out" / f"{BUDGET_NAME}.front.csv")}
    assert [rows[candidate.name]["sites"] for candidate in candidates] == ["8", "25", "8"]
    assert rows[over.name]["status"] == "infeasible" and rows[over.name]["delay_ps"] == ""
    assert "narrower than one contact" in rows[narrow.name]["reason"]

    # The record states the budget and the bound, and the report counts the point over the budget apart
    record = sizing.read_record(tmp_path / "out" / f"{BUDGET_NAME}.toml")
    assert (record["site_budget"], record["energy_bound_fJ"], record["choice"]) == (24, 38.59, ["delay_ps"])
    text = sizing.report([BUDGET_NAME], tmp_path / "sizing.md", runs_dir=tmp_path / "out",
                         cells_dir=CASES).read_text()
    line = next(line for line in text.splitlines() if line.startswith("The run"))
    print(f"  report: {line}")
    assert ("Of the others, 1 could not be drawn, extracted or simulated, 1 needed more than the budget of 24 sites "
            "and were never drawn (1 at 25 sites), and 0 were dropped by DRC or LVS.") in line
    assert "energy is at most 38.59 fJ" in line


def test_no_point_under_the_bound_stops_the_loop(tmp_path, stubbed):
    print("\nsizing: a run whose only front point draws 38.60 fJ against a bound of 38.59 fJ")
    stubbed.energies[f"{BUDGET_NAME}__c001"] = 38.60
    with pytest.raises(SizingError) as caught:
        budget_run(tmp_path, [1])
    message = str(caught.value)
    print(f"  stopped: {message}")
    assert "38.59 fJ" in message and "38.6 fJ" in message
    assert not (tmp_path / "out").exists()
    assert (tmp_path / "run" / BUDGET_NAME / "front.csv").is_file()


# Each case edits one line of the family and sizes the variants given
FAMILY_EDITS = {
    "no_budget": ("SITE_BUDGET = 24\n", "", [1]),
    "budget_text": ("SITE_BUDGET = 24", 'SITE_BUDGET = "24"', [1]),
    "budget_zero": ("SITE_BUDGET = 24", "SITE_BUDGET = 0", [1]),
    "unknown_bound": ('ENERGY_BOUND = "composite"', 'ENERGY_BOUND = "kit"', [1]),
    "bound_and_choice": ('ENERGY_BOUND = "composite"', 'ENERGY_BOUND = "composite"\nCHOICE = ("delay_ps",)', [1]),
    "sites_not_whole": ('"sites": 25}', '"sites": 25.0}', [3]),
}


@pytest.mark.parametrize("case", sorted(FAMILY_EDITS))
def test_family_refused(tmp_path, stubbed, case):
    old, new, variants = FAMILY_EDITS[case]
    print(f"\nsizing: a family refused before anything is drawn ({case})")
    tree = tmp_path / "cells"
    shutil.copytree(CASES / "budgetcase", tree / "budgetcase")
    source = tree / "budgetcase" / "budgetcase.py"
    text = source.read_text()
    assert text.count(old) == 1
    source.write_text(text.replace(old, new))
    with pytest.raises(SizingError) as caught:
        sizing.size(BUDGET_NAME, {"variant": variants}, tree, tmp_path / "out", tmp_path / "run", workers=1)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert "budgetcase.py" in message
    assert stubbed.drawn == [] and not (tmp_path / "out").exists()


def test_bound_without_a_composite(tmp_path):
    print("\nsizing: the energy bound of a family that has no kit composite")
    cell = cells.cell(NAME, CASES)
    with pytest.raises(SizingError) as caught:
        sizing.composite_energy(cell, tmp_path / "composite", tmp_path / "driver.spice", sim.corner(sizing.CORNER), 1)
    print(f"  stopped: {caught.value}")
    assert NAME in str(caught.value) and "composite" in str(caught.value)


def extracted_listing():
    shared = ROOT / "build" / "extracted"
    return {path.name: path.stat().st_mtime_ns for path in shared.glob("*.spice")} if shared.is_dir() else {}


def test_composite_bound_from_the_run_folder(tmp_path):
    print("\nsizing: the XOR2 composite's energy, extracted in the run folder, against the figure of make compare")
    cell = cells.cell(BUDGET_NAME, CASES)
    before = extracted_listing()
    driver = sizing.extract_driver(tmp_path / "driver")
    bound = sizing.composite_energy(cell, tmp_path / "composite", driver, sim.corner(sizing.CORNER), workers=2)

    # The kit's xor2_1 row of the comparison report
    lines = (ROOT / "reports" / "cells.md").read_text().splitlines()
    header = next(line for line in lines if line.startswith("| Cell | Sites | Area (um2) |"))
    column = [cell.strip() for cell in header.split("|")].index("Energy (fJ)")
    row = next(line for line in lines if line.startswith("| kit: sg13g2_xor2_1 |"))
    reported = float(row.split("|")[column])
    print(f"  bound {bound:.4f} fJ, make compare {reported:.2f} fJ")
    assert abs(bound - reported) <= 0.005 + 1e-9
    assert (tmp_path / "composite" / "build" / "extracted" / "sg13g2_xor2_1.spice").is_file()
    assert extracted_listing() == before


# The sizing report, from records written here

FRONT_HEADER = ["candidate", "status", "variant", "delay_ps", "schematic_delay_ps", "energy_fJ", "area_um2", "front",
                "chosen", "checks", "reason"]
RECORD = {"candidate": f"{NAME}__c001", "command": "tests/test_sizing.py", "commit": "0000000",
          "choice": '["delay_ps", "area_um2"]'}


# Record keys whose values are written as TOML values, not as strings
RAW_KEYS = ("choice", "energy_bound_fJ", "site_budget", "energy_fJ")


def write_run(folder, rows, record=None, text=None, header=FRONT_HEADER):
    """A front file of rows and a CELL.toml with the record's [chosen] keys, or the text given."""
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{NAME}.front.csv", "w", newline="") as stream:
        stream.write(f"# {NAME} candidates, written by tests/test_sizing.py\n")
        csv.writer(stream, lineterminator="\n").writerows([header] + rows)
    if text is None:
        entries = RECORD if record is None else record
        text = "[sizes]\nvariant = 1\n\n[chosen]\n" + "".join(
            f"{key} = {value}\n" if key in RAW_KEYS else f'{key} = "{value}"\n' for key, value in entries.items())
    (folder / f"{NAME}.toml").write_text(text)
    return folder


# Two scored rows, one 10 ps over its schematic delay and one 6 ps under, and one that could not be drawn
ROWS = [[f"{NAME}__c001", "scored", "1", "200", "190", "18", "14.5152", "yes", "yes", "clean", ""],
        [f"{NAME}__c002", "scored", "2", "180", "186", "19", "14.5152", "yes", "", "clean", ""],
        [f"{NAME}__c003", "infeasible", "3", "", "", "", "", "", "", "", "drawing: no room"]]


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_report_gap_by_hand(tmp_path, order):
    print(f"\nsizing: report of gaps +10 ps and -6 ps, {order}")
    rows = ROWS[:2] if order == "as given" else ROWS[1::-1]
    folder = write_run(tmp_path / "run", rows + ROWS[2:])
    text = sizing.report([NAME], tmp_path / "sizing.md", runs_dir=folder, cells_dir=CASES).read_text()
    line = next(line for line in text.splitlines() if line.startswith("Over the"))
    print(f"  {line}")
    assert line == ("Over the 2 scored candidates the extracted delay score is on average +2.0 ps from the "
                    "schematic one (-6.0 to +10.0 ps).")
    assert "| variant | um | 1, 2, 3 |" in text
    assert "The run `tests/test_sizing.py` at commit 0000000 scored 2 candidates." in text


@pytest.mark.parametrize("case", ["no_chosen", "no_candidate", "no_command", "no_commit", "no_choice", "unknown_choice",
                                  "garbled", "missing"])
def test_report_refuses_a_record_that_names_no_run(tmp_path, case):
    print(f"\nsizing: the report refuses a sizing record ({case})")
    record = dict(RECORD)
    text = None
    if case == "no_chosen":
        text = "[sizes]\nvariant = 1\n"
    elif case == "garbled":
        text = "[chosen\ncandidate = "
    elif case == "unknown_choice":
        record["choice"] = '["delay_ps", "speed"]'
    elif case != "missing":
        del record[case.split("_", 1)[1]]
    folder = write_run(tmp_path / "run", ROWS, record, text)
    if case == "missing":
        (folder / f"{NAME}.toml").unlink()
    with pytest.raises(SizingError) as caught:
        sizing.report([NAME], tmp_path / "sizing.md", runs_dir=folder, cells_dir=CASES)
    print(f"  refused: {caught.value}")
    assert f"{NAME}.toml" in str(caught.value)
    assert not (tmp_path / "sizing.md").exists()


def test_report_refuses_a_front_with_no_scored_row(tmp_path):
    print("\nsizing: the report refuses a run whose candidates all failed")
    folder = write_run(tmp_path / "run", ROWS[2:])
    with pytest.raises(SizingError) as caught:
        sizing.report([NAME], tmp_path / "sizing.md", runs_dir=folder, cells_dir=CASES)
    print(f"  refused: {caught.value}")
    assert f"{NAME}.front.csv" in str(caught.value)


def test_report_refuses_a_garbled_grid_column(tmp_path):
    print("\nsizing: the report refuses a front file whose size column holds text")
    rows = [list(row) for row in ROWS]
    rows[1][2] = "wide"
    folder = write_run(tmp_path / "run", rows)
    with pytest.raises(SizingError) as caught:
        sizing.report([NAME], tmp_path / "sizing.md", runs_dir=folder, cells_dir=CASES)
    print(f"  refused: {caught.value}")
    assert f"{NAME}.front.csv" in str(caught.value) and "variant" in str(caught.value)


def test_report_of_the_library_lists_counts():
    print("\nsizing: the committed records of every library cell read as runs, finger counts as counts")
    for cell in cells.library():
        record = sizing.read_record(cell.folder / f"{cell.name}.toml")
        print(f"  {cell.name}: {record['command']} at {record['commit']}, choice {record['choice']}")
    text = (ROOT / "reports" / "sizing.md").read_text()
    assert "| nf_out | fingers | 1, 2 |" in text
    assert not any(line.startswith("| nf_") and "| um |" in line for line in text.splitlines())


# A run under a site budget and an energy bound: one scored row at the bound, one over the budget, one undrawable
BOUND_HEADER = FRONT_HEADER[:3] + ["sites"] + FRONT_HEADER[3:]
BOUND_ROWS = [[f"{NAME}__c001", "scored", "1", "8", "200", "190", "38.59", "14.5152", "yes", "yes", "clean", ""],
              [f"{NAME}__c002", "infeasible", "3", "25", "", "", "", "", "", "", "",
               "needs 25 sites, over the budget of 24"],
              [f"{NAME}__c003", "infeasible", "4", "8", "", "", "", "", "", "", "", "drawing: no room for a contact"]]
BOUND_RECORD = dict(RECORD, choice='["delay_ps"]', energy_bound_fJ="38.59", site_budget="24", energy_fJ="38.59")


def test_record_with_a_bound_accepted(tmp_path):
    print("\nsizing: a record chosen under a bound of 38.59 fJ, with a front of 8 and 25 sites")
    folder = write_run(tmp_path / "run", BOUND_ROWS, BOUND_RECORD, header=BOUND_HEADER)
    record = sizing.read_record(folder / f"{NAME}.toml")
    assert (record["energy_bound_fJ"], record["site_budget"]) == (38.59, 24)
    text = sizing.report([NAME], tmp_path / "sizing.md", runs_dir=folder, cells_dir=CASES).read_text()
    line = next(line for line in text.splitlines() if line.startswith("The run"))
    print(f"  report: {line}")
    assert "1 needed more than the budget of 24 sites and were never drawn (1 at 25 sites)" in line
    assert ("least delay score among the front points whose energy is at most 38.59 fJ, the energy of the kit "
            "composite from the same bench on its extracted kit cells") in line
    assert f"| {NAME}__c001 (chosen) | 1 | 8 | 200.0 |" in text

    # A point on the grid's edge could be faster under the bound, not a smaller product
    assert "a wider grid might find a faster point under the bound there" in text
    assert "smaller product" not in text


@pytest.mark.parametrize("case, blamed", [
    ("bound_text", "toml"), ("bound_negative", "toml"), ("bound_nan", "toml"), ("bound_with_product", "toml"),
    ("chosen_over_its_bound", "toml"), ("budget_text", "toml"), ("no_budget", "toml"), ("no_sites_column", "toml"),
    ("sites_text", "front.csv"), ("scored_over_budget", "front.csv")])
def test_garbled_bound_record_refused(tmp_path, case, blamed):
    print(f"\nsizing: the report refuses a run under a bound ({case})")
    record, rows, header = dict(BOUND_RECORD), [list(row) for row in BOUND_ROWS], BOUND_HEADER
    if case == "bound_text":
        record["energy_bound_fJ"] = '"38.59"'
    elif case == "bound_negative":
        record["energy_bound_fJ"] = "-38.59"
    elif case == "bound_nan":
        record["energy_bound_fJ"] = "nan"
    elif case == "bound_with_product":
        record["choice"] = '["delay_ps", "energy_fJ"]'
    elif case == "chosen_over_its_bound":
        record["energy_fJ"] = "38.60"
    elif case == "budget_text":
        record["site_budget"] = '"24"'
    elif case == "no_budget":
        del record["site_budget"]
    elif case == "no_sites_column":
        header = FRONT_HEADER
        rows = [row[:3] + row[4:] for row in rows]
    elif case == "sites_text":
        rows[2][3] = "wide"
    else:
        rows[0][3] = "25"
    folder = write_run(tmp_path / "run", rows, record, header=header)
    with pytest.raises(SizingError) as caught:
        sizing.report([NAME], tmp_path / "sizing.md", runs_dir=folder, cells_dir=CASES)
    print(f"  refused: {caught.value}")
    assert f"{NAME}.{blamed}" in str(caught.value)
    assert not (tmp_path / "sizing.md").exists()


# The front plot

def test_plot_coordinates_by_hand(tmp_path):
    print("\nsizing: plot of three candidates at 100, 150 and 200 ps and 10, 12 and 11 fJ")
    candidates = [made(1, 100, 10, 5), made(2, 150, 12, 5), made(3, 200, 11, 5)]
    path = sizing.plot(candidates, candidates, candidates[0], tmp_path / "front.svg", "case")
    points = [(float(x), float(y)) for x, y in re.findall(r'<circle cx="([\d.]+)" cy="([\d.]+)" r="4"', path.read_text())]
    print(f"  points: {points}")

    # 60 px margins on a 640 by 440 picture
    assert points == [(60.0, 380.0), (320.0, 60.0), (580.0, 220.0)]


# Run folders

@pytest.fixture(scope="module")
def side_by_side(tmp_path_factory):
    """Two runs of variants 1 and 4 at once, each in its own run folder, and the extraction folder of the tree
    before and after."""
    top = tmp_path_factory.mktemp("side_by_side")
    shared = ROOT / "build" / "extracted"

    def listing():
        return {path.name: path.stat().st_mtime_ns for path in shared.glob("*.spice")} if shared.is_dir() else {}

    def one(label):
        return sizing.size(NAME, {"variant": [1, 4]}, CASES, top / label / "out", top / label / "run", workers=2,
                           command="tests/test_sizing.py")

    before = listing()
    with ThreadPoolExecutor(2) as pool:
        runs = dict(zip("ab", [future.result() for future in [pool.submit(one, "a"), pool.submit(one, "b")]]))
    return top, runs, before, listing()


def test_two_runs_side_by_side(side_by_side):
    print("\nsizing: two runs of the case family at once, each in its own run folder")
    top, runs, before, after = side_by_side
    for label, (candidates, _, chosen) in runs.items():
        print(f"  run {label}: chose {chosen.name}, {chosen.delay_ps:.2f} ps, {chosen.energy_fJ:.3f} fJ")
        for candidate in candidates:
            assert (candidate.folder / "build" / "extracted" / f"{candidate.name}.spice").is_file()
        assert (top / label / "run" / NAME / "driver" / "build" / "extracted" / f"{scoring.DRIVER}.spice").is_file()
    assert [sizing.objectives(candidate) for candidate in runs["a"][0]] == \
        [sizing.objectives(candidate) for candidate in runs["b"][0]]

    # Neither run wrote into the tree's own extraction folder
    assert after == before


def test_family_choice_is_recorded(side_by_side):
    print("\nsizing: the case family chooses by delay times area, where the product of all three scores picks the other")
    top, runs, _, _ = side_by_side
    candidates, front, chosen = runs["a"]
    first, fourth = candidates
    for candidate in candidates:
        print(f"  {candidate.name}: {candidate.delay_ps:.2f} ps, {candidate.energy_fJ:.3f} fJ, "
              f"{candidate.area_um2:.3f} um2")
    assert names(front) == names(candidates)
    assert min(candidates, key=lambda candidate: math.prod(sizing.objectives(candidate))) is fourth, \
        "the case no longer separates the two-term choice from the three-term one"
    assert first.delay_ps * first.area_um2 < fourth.delay_ps * fourth.area_um2
    assert chosen is first
    record = sizing.read_record(top / "a" / "out" / f"{NAME}.toml")
    assert (record["candidate"], record["choice"]) == (first.name, ["delay_ps", "area_um2"])


def test_second_run_in_one_folder_stops(tmp_path):
    print("\nsizing: a run into a folder that another run holds stops before it draws")
    with sizing.run_lock(tmp_path / "run" / NAME):
        with pytest.raises(SizingError) as caught:
            sizing.size(NAME, {"variant": [1]}, CASES, tmp_path / "out", tmp_path / "run", workers=1)
    print(f"  stopped: {caught.value}")
    assert "another sizing run" in str(caught.value)
    assert not (tmp_path / "run" / NAME / "c001").exists()


def test_workers_follow_the_allowed_cores(tmp_path, monkeypatch):
    print("\nsizing: under an affinity of two cores the loop and the job pool take two workers")
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    seen = {}
    monkeypatch.setattr(sizing, "loop", lambda cell, sizes, terms, folder, out_dir, workers, *rest:
                        seen.setdefault("workers", workers))
    sizing.size(NAME, {"variant": [1]}, CASES, tmp_path / "out", tmp_path / "run")
    assert seen["workers"] == 2

    # The pool runs at most two jobs at once
    active, most, lock = [0], [0], threading.Lock()

    def job(_):
        with lock:
            active[0] += 1
            most[0] = max(most[0], active[0])
        time.sleep(0.05)
        with lock:
            active[0] -= 1

    sim.run_all(job, range(6))
    print(f"  at most {most[0]} jobs at once")
    assert most[0] == 2
