"""Characteriser tests."""

import dataclasses
import json
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from vumaj import cells, characterise, liberty, logic, sim
from vumaj.characterise import CharacteriseError

CASES = Path(__file__).parent / "cases"
TYPICAL = "typ_1p20V_25C"


def built(path):
    path = Path(path)
    assert path.is_file(), f"{path} is missing, run make first"
    return path


@pytest.fixture(scope="module")
def xor2():
    return cells.cell("XOR2_X1")


def netlist(name="XOR2_X1"):
    return built(characterise.EXTRACTED / f"{name}.spice")


def result(cell, corner_name):
    """The built JSON of one corner, refused when the netlist or the characteriser has changed since."""
    path = built(characterise.result_path(cell.name, corner_name))
    data = json.loads(path.read_text())
    current = characterise.fingerprint(cell, sim.corner(corner_name), netlist())
    assert data.get("fingerprint") == current, f"{path} is out of date, run make first"
    return data


def job_for(cell, corner_name, pin, state):
    for job in characterise.arc_jobs(cell, corner_name, netlist()):
        if job.kind == "arc" and job.pin == pin and dict(job.state) == state:
            return job
    raise AssertionError(f"{cell.name} has no arc from {pin} in state {state}")


def arc_entry(data, pin, state):
    found = [arc for arc in data["arcs"] if arc["pin"] == pin and arc["state"] == state]
    assert len(found) == 1, f"{len(found)} arcs from {pin} in state {state}"
    return found[0]


def single_point(job, corner, point, folder):
    """Delay and slew in ns of both edges at one table point, from a deck of that point alone."""
    deck = characterise.arc_deck(job, corner, netlist(), [point])
    print(f"  running {job.name} at point {point} in {folder}")
    lines = sim.run(deck, folder)
    rows = sim.numbers(lines, "point", 12, folder / "deck.sp")
    assert [tuple(int(value) for value in row[:2]) for row in rows] == [point]
    values = rows[0]
    return [{"delay_ns": values[2 + 5 * tag] * 1e9, "slew_ns": values[3 + 5 * tag] * 1e9} for tag in (0, 1)]


# Table points of a deck

def test_deck_holds_the_chosen_points(xor2):
    print("\ncharacterise: decks for every table point and for chosen ones")
    corner = sim.corner(TYPICAL)
    job = job_for(xor2, TYPICAL, "A", {"B": 1})
    every = characterise.arc_deck(job, corner, netlist())
    printed = re.findall(r"^echo point (\d) (\d) ", every, re.M)
    runs = re.findall(r"^tran ", every, re.M)
    print(f"  default deck: {len(runs)} transient runs, {len(printed)} points")
    assert [(int(row), int(column)) for row, column in printed] == list(characterise.POINTS)
    assert len(characterise.POINTS) == 49 and len(runs) == 49

    chosen = [(6, 6), (2, 4), (0, 0)]
    some = characterise.arc_deck(job, corner, netlist(), chosen)
    printed = [(int(row), int(column)) for row, column in re.findall(r"^echo point (\d) (\d) ", some, re.M)]
    print(f"  deck for {chosen}: points {printed}")
    assert printed == chosen and len(re.findall(r"^tran ", some, re.M)) == 3
    assert some.split(".control")[0] == every.split(".control")[0]


@pytest.mark.parametrize("points", [[(7, 0)], [(0, 7)], [(-1, 3)], [(2, 4), (3, -1)], []])
def test_deck_refuses_points_off_the_table(xor2, points):
    print(f"\ncharacterise: deck for points {points}")
    job = job_for(xor2, TYPICAL, "A", {"B": 1})
    with pytest.raises(CharacteriseError) as caught:
        characterise.arc_deck(job, sim.corner(TYPICAL), netlist(), points)
    print(f"  refused: {caught.value}")
    assert "A_Y_B1" in str(caught.value)


# Settling time of a family

def test_family_settling_time(xor2):
    print("\ncharacterise: the half window at point (0, 0) with the default settling time and with 1.2 ns")
    ramp = characterise.SLEWS_NS[0] / 0.6
    assert characterise.settle_time(xor2.family) == 0.4
    assert characterise.window(characterise.SLEWS_NS[0], 0.001) == pytest.approx((ramp, ramp + 0.46))
    assert characterise.window(characterise.SLEWS_NS[0], 0.001, 1.2) == pytest.approx((ramp, ramp + 1.26))

    # The deck of FA_X1 runs its first point for twice the longer half window
    adder = cells.cell("FA_X1")
    job = next(job for job in characterise.arc_jobs(adder, TYPICAL, netlist("FA_X1")) if job.kind == "arc")
    deck = characterise.arc_deck(job, sim.corner(TYPICAL), netlist("FA_X1"), [(0, 0)])
    end = float(re.search(r"^tran \S+ (\S+)n ", deck, re.M).group(1))
    print(f"  FA_X1 settles for {job.settle_ns} ns, its first point runs {end} ns")
    assert job.settle_ns == 1.2
    assert end == pytest.approx(characterise.START_NS + 2 * (ramp + 1.26), abs=1e-5)


@pytest.mark.parametrize("value", [0, -0.4, 10, "1.2", True, None])
def test_garbled_settling_time_refused(xor2, value):
    print(f"\ncharacterise: SETTLE_NS = {value!r}")
    family = type("Family", (), {"SETTLE_NS": value, "SOURCE": "cells/case/case.py"})
    with pytest.raises(CharacteriseError) as caught:
        characterise.settle_time(family)
    print(f"  refused: {caught.value}")
    assert "cells/case/case.py" in str(caught.value) and "SETTLE_NS" in str(caught.value)


# Reading a deck's printed points

# Static supply currents of a printed deck, in A: the input high, then low
STATIC_HIGH, STATIC_LOW = -1e-10, -3e-10


def printed_lines(job, vdd, count=49, change=None, statics=None):
    """Lines as an arc deck prints them, every measure plausible unless change edits one point."""
    rise = {"d": 1e-10, "s": 1e-10, "q": -2e-14, "c": -5e-15, "v": vdd}
    fall = {"d": 1e-10, "s": 1e-10, "q": -1e-14, "c": 5e-15, "v": 0.0}
    if job.sense == "negative":
        rise["v"], fall["v"] = fall["v"], rise["v"]
    if statics is None:
        statics = [f"static 1 {STATIC_HIGH:g} {rise['v']:g}", f"static 0 {STATIC_LOW:g} {fall['v']:g}"]
    lines = list(statics)
    for row, column in characterise.POINTS[:count]:
        edges = [dict(rise), dict(fall)]
        if change and (row, column) == (3, 3):
            change(edges)
        values = [edge[key] for edge in edges for key in "dsqcv"]
        lines.append(f"point {row} {column} " + " ".join(f"{value:g}" for value in values))
    return lines


def settle_at(fraction):
    def change(edges):
        edges[0]["v"] *= fraction
    return change


def set_value(tag, key, value):
    def change(edges):
        edges[tag][key] = value
    return change


@pytest.mark.parametrize("case, count, change, words", [
    ("all_points", 49, None, None),
    ("one_point_short", 48, None, "printed 48 of 49 table points"),
    ("settled_inside_limit", 49, settle_at(1 - 0.0199), None),
    ("settled_outside_limit", 49, settle_at(1 - 0.0201), "the window is too short"),
    ("zero_delay", 49, set_value(1, "d", 0.0), "is not positive"),
    ("zero_slew", 49, set_value(0, "s", 0.0), "is not positive"),
    ("input_charge_reversed", 49, set_value(0, "c", 5e-15), "the input drew"),
])
def test_run_arc_checks_every_point(xor2, tmp_path, monkeypatch, case, count, change, words):
    print(f"\ncharacterise: run_arc on printed points, case {case}")
    corner = sim.corner(TYPICAL)
    job = job_for(xor2, TYPICAL, "A", {"B": 0})
    monkeypatch.setattr(characterise, "RUN_DIR", tmp_path / "run")
    monkeypatch.setattr(sim, "run", lambda deck, folder: printed_lines(job, corner.vdd, count, change))
    deck = tmp_path / "run" / "XOR2_X1" / TYPICAL / job.name / "deck.sp"
    if words is None:
        found = characterise.run_arc(job, corner, netlist())
        print(f"  read {sum(value is not None for row in found['edges'][0]['delay_ns'] for value in row)} points")
        assert all(value == pytest.approx(0.1) for edge in found["edges"] for row in edge["delay_ns"]
                   for value in row)
        return
    with pytest.raises(CharacteriseError) as caught:
        characterise.run_arc(job, corner, netlist())
    message = str(caught.value)
    print(f"  refused: {message}")
    assert message.startswith(f"{deck}: ") and words in message


# Static current of the state that each half window ends in

@pytest.mark.parametrize("case, statics, words", [
    ("both", ["static 1 -1e-10 1.2", "static 0 -3e-10 0"], None),
    ("output_inside_limit", ["static 1 -1e-10 1.17612", "static 0 -3e-10 0.02388"], None),
    ("output_high_outside_limit", ["static 1 -1e-10 1.17588", "static 0 -3e-10 0"], "rests at 1.176 V, not 1.2 V"),
    ("output_low_outside_limit", ["static 1 -1e-10 1.2", "static 0 -3e-10 0.02412"], "rests at 0.024 V, not 0 V"),
    ("low_missing", ["static 1 -1e-10 1.2"], "input at [1], not [1, 0]"),
    ("swapped_order", ["static 0 -3e-10 0", "static 1 -1e-10 1.2"], "input at [0, 1], not [1, 0]"),
    ("into_vdd", ["static 1 -1e-10 1.2", "static 0 3e-10 0"], "does not flow from VDD"),
    ("garbled", ["static 1 -1e-10 high", "static 0 -3e-10 0"], "cannot read the line"),
])
def test_run_arc_reads_the_static_states(xor2, tmp_path, monkeypatch, case, statics, words):
    print(f"\ncharacterise: run_arc on printed static states, case {case}")
    corner = sim.corner(TYPICAL)
    job = job_for(xor2, TYPICAL, "A", {"B": 0})
    assert job.sense == "positive"
    monkeypatch.setattr(characterise, "RUN_DIR", tmp_path / "run")
    monkeypatch.setattr(sim, "run", lambda deck, folder: printed_lines(job, corner.vdd, statics=statics))
    if words is None:
        found = characterise.run_arc(job, corner, netlist())
        print(f"  rise energy at (3, 3) {found['edges'][0]['energy_pJ'][3][3] * 1e3:.4f} fJ")
        return
    with pytest.raises((CharacteriseError, sim.SimError)) as caught:
        characterise.run_arc(job, corner, netlist())
    print(f"  refused: {caught.value}")
    assert words in str(caught.value)


def test_static_states_of_an_arc_deck_against_the_leakage_run(xor2, tmp_path):
    print("\ncharacterise: static supply current of XOR2_X1 A with B = 1, from its arc deck and from the leakage run")
    corner = sim.corner(TYPICAL)
    job = job_for(xor2, TYPICAL, "A", {"B": 1})
    deck = characterise.arc_deck(job, corner, netlist(), [(0, 0)])
    lines = sim.run(deck, tmp_path)
    statics = sim.numbers(lines, "static", 3, tmp_path / "deck.sp")
    leakage = {tuple(sorted(entry["state"].items())): entry["power_pW"] for entry in result(xor2, TYPICAL)["leakage"]}
    assert [int(values[0]) for values in statics] == [1, 0]
    for level, current, held in statics:
        power = -current * corner.vdd * 1e12
        expected = leakage[(("A", int(level)), ("B", 1))]
        print(f"  A = {int(level)}: {power:.3f} pW from the arc deck, {expected:.3f} pW from the leakage run, "
              f"Y at {held:.4f} V")
        assert power == pytest.approx(expected, rel=1e-3)


# Energy shared among the outputs that an edge moves

@pytest.mark.parametrize("pin, state, moved", [
    ("A", {"B": 0, "CI": 1}, ["S", "CO"]),
    ("A", {"B": 1, "CI": 0}, ["S", "CO"]),
    ("A", {"B": 0, "CI": 0}, ["S"]),
    ("CI", {"A": 1, "B": 1}, ["S"]),
])
def test_outputs_that_an_edge_moves(pin, state, moved):
    print(f"\ncharacterise: FA_X1 outputs that {pin} moves in {state}")
    family = cells.cell("FA_X1").family
    found = logic.switched({output: family.FUNCTIONS[output] for output in family.OUTPUTS}, pin, state)
    print(f"  {found}")
    assert found == moved


def test_outputs_that_an_edge_moves_refuses_a_garbled_function():
    print("\ncharacterise: outputs moved under a function that cannot be read")
    with pytest.raises(logic.LogicError) as caught:
        logic.switched({"Y": "A & (B"}, "A", {"B": 1})
    print(f"  refused: {caught.value}")


def fa_job(pin, output, state):
    cell = cells.cell("FA_X1")
    for job in characterise.arc_jobs(cell, TYPICAL, netlist("FA_X1")):
        if job.kind == "arc" and (job.pin, job.output, dict(job.state)) == (pin, output, state):
            return job
    raise AssertionError(f"FA_X1 has no arc from {pin} to {output} in state {state}")


def test_fa_jobs_name_the_outputs_each_edge_moves():
    print("\ncharacterise: FA_X1 jobs from A and the outputs their edges move")
    for output, state, moved in (("S", {"B": 0, "CI": 0}, ("S",)), ("S", {"B": 0, "CI": 1}, ("S", "CO")),
                                 ("CO", {"B": 0, "CI": 1}, ("S", "CO")), ("CO", {"B": 1, "CI": 0}, ("S", "CO"))):
        job = fa_job("A", output, state)
        print(f"  {job.name}: {job.switched}")
        assert job.switched == moved


@pytest.mark.parametrize("moved, share", [(("S",), 1.0), (("S", "CO"), 0.5), (("CO",), None)])
def test_run_arc_shares_the_energy(tmp_path, monkeypatch, moved, share):
    print(f"\ncharacterise: FA_X1 A to S energy with the edge moving {moved}")
    corner = sim.corner(TYPICAL)
    job = dataclasses.replace(fa_job("A", "S", {"B": 0, "CI": 1}), switched=moved)
    monkeypatch.setattr(characterise, "RUN_DIR", tmp_path / "run")
    monkeypatch.setattr(sim, "run", lambda deck, folder: printed_lines(job, corner.vdd))
    if share is None:
        with pytest.raises(CharacteriseError, match="leave out S") as caught:
            characterise.run_arc(job, corner, netlist("FA_X1"))
        print(f"  refused: {caught.value}")
        return
    found = characterise.run_arc(job, corner, netlist("FA_X1"))

    # By hand: the supply's charge less the static current of the state each half ends in over the half window,
    # and the load's C V^2 on a rise
    row, column = 3, 3
    half = characterise.window(characterise.SLEWS_NS[row], characterise.LOADS_PF[column], job.settle_ns)[1]
    for edge, charge, static in zip(found["edges"], (-2e-14, -1e-14), (-STATIC_HIGH, -STATIC_LOW)):
        charged = characterise.LOADS_PF[column] * 1e-12 * corner.vdd ** 2 if edge["output"] == "rise" else 0.0
        whole = (-charge * corner.vdd - static * corner.vdd * half * 1e-9 - charged) * 1e12
        print(f"  output {edge['output']}: {edge['energy_pJ'][row][column] * 1e3:.3f} fJ, whole cell "
              f"{whole * 1e3:.3f} fJ")
        assert edge["energy_pJ"][row][column] == pytest.approx(whole * share, rel=1e-9)
    assert found["switched"] == list(moved)


# Looped points against single runs

def test_looped_point_matches_its_single_run(xor2, tmp_path):
    print("\ncharacterise: XOR2_X1 A to Y with B=1 at typ, point (2, 4), looped and alone")
    corner = sim.corner(TYPICAL)
    row, column = 2, 4
    arc = arc_entry(result(xor2, TYPICAL), "A", {"B": 1})
    alone = single_point(job_for(xor2, TYPICAL, "A", {"B": 1}), corner, (row, column), tmp_path / "single")
    for edge, single in zip(arc["edges"], alone):
        for key in ("delay_ns", "slew_ns"):
            looped = edge[key][row][column]
            difference = (single[key] - looped) * 1e3
            print(f"  input {edge['input']}, output {edge['output']}: {key} looped {looped:.6f} ns, "
                  f"alone {single[key]:.6f} ns, {difference:+.4f} ps")
            assert abs(difference) < 0.5


def test_early_arc_holds_the_fastest_state(xor2, tmp_path):
    print("\ncharacterise: early cell_rise of A to Y at point (1, 3) against single runs of both states of B")
    corner = sim.corner(TYPICAL)
    row, column = 1, 3
    early = liberty.delays(built(liberty.early_path(TYPICAL)))[("XOR2_X1", "Y", "A", "")]["cell_rise"]
    jobs = [job_for(xor2, TYPICAL, "A", {"B": level}) for level in (0, 1)]
    with ThreadPoolExecutor(len(jobs)) as pool:
        runs = list(pool.map(lambda job: single_point(job, corner, (row, column), tmp_path / job.name), jobs))

    # Y rises on the rise of A with B low and on its fall with B high
    rises = {}
    for job, edges in zip(jobs, runs):
        rises[job.name] = edges[0 if job.sense == "positive" else 1]["delay_ns"]
        print(f"  {job.name}: Y rises {rises[job.name]:.6f} ns after A")
    fastest, slowest = min(rises.values()), max(rises.values())
    print(f"  early file {early[row][column]:.6f} ns")
    assert slowest > fastest * 1.01
    assert early[row][column] == pytest.approx(fastest, rel=0.01)


# Energy

@pytest.mark.parametrize("corner_name", [corner.name for corner in sim.corners()])
def test_energy_carries_the_load_on_neither_edge(xor2, corner_name):
    data = result(xor2, corner_name)
    vdd = data["corner"]["vdd"]
    load = data["index_2_pF"][-1]
    swing = load * vdd * vdd
    print(f"\ncharacterise: XOR2_X1 energy at {load} pF less energy at {data['index_2_pF'][0]} pF, "
          f"{corner_name}, against C V^2 = {swing * 1e3:.1f} fJ")
    for arc in data["arcs"]:
        for edge in arc["edges"]:
            differences = [row[-1] - row[0] for row in edge["energy_pJ"]]
            largest = max(differences, key=abs)
            print(f"  {arc['pin']} to {arc['output']} {arc['state']}, output {edge['output']}: "
                  f"largest difference {largest * 1e3:+.2f} fJ")
            assert all(abs(difference) < 0.1 * swing for difference in differences)


# Failed decks

@pytest.mark.parametrize("case, words", [
    ("xor2_broken.spice", "ngspice exited with"),
    ("xor2_stuck.spice", "failed"),
])
def test_failed_deck_stops_with_its_path(xor2, tmp_path, monkeypatch, case, words):
    print(f"\ncharacterise: XOR2_X1 from {case}")
    monkeypatch.setattr(characterise, "RUN_DIR", tmp_path / "run")
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copyfile(CASES / case, extracted / "XOR2_X1.spice")
    out_dir = tmp_path / "char"
    with pytest.raises((sim.SimError, CharacteriseError)) as caught:
        characterise.characterise([xor2], corner_list=[sim.corner(TYPICAL)], extracted=extracted, out_dir=out_dir)
    message = str(caught.value)
    print(f"  stopped: {message}")
    deck = Path(message.split(":", 1)[0])
    assert deck.name == "deck.sp" and deck.is_file()
    assert deck.is_relative_to(tmp_path / "run")
    assert words in message
    assert not out_dir.exists() or not any(out_dir.rglob("*"))
