"""Characterisation of the C-element with reset."""

from pathlib import Path

import pytest

from vumaj import cells, characterise, sim

ROOT = Path(__file__).resolve().parents[1]
NAME = "C2R_X1"
CORNER = "typ_1p20V_25C"


@pytest.fixture(scope="module")
def built():
    netlist = ROOT / "build" / "extracted" / f"{NAME}.spice"
    assert netlist.is_file(), f"{netlist} is missing, run make first"
    cell = cells.cell(NAME)
    data = characterise.load(NAME, CORNER)
    current = characterise.fingerprint(cell, sim.corner(CORNER), netlist)
    assert data.get("fingerprint") == current, "the characterisation is out of date, run make first"
    return cell, netlist, data


@pytest.mark.parametrize("b, expected", [(0, 0), (1, 1)], ids=["b_low_stays_low", "b_high_rises"])
def test_release(built, tmp_path, b, expected):
    cell, netlist, _ = built
    corner = sim.corner(CORNER)
    vdd = corner.vdd
    print(f"\nc2: RESET_B released with A high and B {'high' if b else 'low'}")
    lines = [f"* {NAME} released with A high and B {b}"] + sim.header(corner, [netlist])
    lines += [f"vdd vdd 0 {vdd:g}", "vss vss 0 0", f"va a 0 {vdd:g}", f"vb b 0 {vdd * b:g}",
              f"vr reset_b 0 pwl(0 0 2n 0 2.05n {vdd:g})", "cload q 0 10f",
              f"xdut {' '.join(port.lower() for port in cell.family.PORTS)} {NAME}",
              ".control", "tran 1p 6n", "meas tran before find v(q) at=1.9n", "meas tran after find v(q) at=5.9n",
              "echo release $&before $&after", ".endc", ".end"]
    output = sim.run("\n".join(lines) + "\n", tmp_path)
    rows = sim.numbers(output, "release", 2, tmp_path / "deck.sp")
    assert len(rows) == 1
    before, after = rows[0]
    print(f"  Q {before:.3f} V under reset, {after:.3f} V after release")
    assert before < 0.05 * vdd
    assert abs(after - expected * vdd) < 0.05 * vdd


def test_reset_rise_point_against_own_run(built, tmp_path, monkeypatch):
    cell, netlist, data = built
    corner = sim.corner(CORNER)
    row, column = 2, 3
    print(f"\nc2: RESET_B rise to Q rise at point {row} {column} against its own run")
    jobs = [job for job in characterise.arc_jobs(cell, CORNER, netlist)
            if job.kind == "sequence" and job.pin == "RESET_B" and dict(job.sequence[-1])["RESET_B"] == 1]
    assert len(jobs) == 1, [job.name for job in jobs]
    job = jobs[0]
    monkeypatch.setattr(characterise, "RUN_DIR", tmp_path)
    deck = characterise.sequence_deck(job, corner, netlist, points=[(row, column)])
    output = sim.run(deck, tmp_path / "single")
    values = sim.numbers(output, "point", 8, tmp_path / "single" / "deck.sp")
    assert len(values) == 1
    single = values[0][2] * 1e9
    looped = next(arc["edges"][0]["delay_ns"][row][column] for arc in data["arcs"]
                  if arc["pin"] == "RESET_B" and arc["edges"][0]["output"] == "rise")
    print(f"  single run {single * 1000:.2f} ps, table {looped * 1000:.2f} ps")
    assert abs(single - looped) <= 0.01 * looped


def sequence_lines(vdd, static):
    """Lines as a sequence deck prints them for an edge that raises Q from 0, every point alike."""
    lines = list(static)
    for row, column in characterise.POINTS:
        lines.append(f"point {row} {column} 1e-10 1e-10 -2e-14 -5e-15 {vdd:g} 0")
    return lines


@pytest.mark.parametrize("case, static, words", [
    ("settled", ["static -4e-10 1.2"], None),
    ("output_outside_limit", ["static -4e-10 1.17588"], "rests at 1.176 V, not 1.2 V"),
    ("missing", [], "printed 0 static states, not 1"),
    ("twice", ["static -4e-10 1.2", "static -4e-10 1.2"], "printed 2 static states, not 1"),
    ("into_vdd", ["static 4e-10 1.2"], "does not flow from VDD"),
])
def test_run_sequence_takes_the_static_current_of_the_last_vector(built, tmp_path, monkeypatch, case, static, words):
    cell, netlist, _ = built
    corner = sim.corner(CORNER)
    print(f"\nc2: run_sequence on printed lines, case {case}")
    job = next(job for job in characterise.arc_jobs(cell, CORNER, netlist)
               if job.kind == "sequence" and job.name == "A_Q_B1_RESET_B1_q0")
    monkeypatch.setattr(characterise, "RUN_DIR", tmp_path)
    monkeypatch.setattr(sim, "run", lambda deck, folder: sequence_lines(corner.vdd, static))
    if words is not None:
        with pytest.raises(characterise.CharacteriseError) as caught:
            characterise.run_sequence(job, corner, netlist)
        print(f"  refused: {caught.value}")
        assert words in str(caught.value)
        return
    found = characterise.run_sequence(job, corner, netlist)

    # By hand: the supply's charge less 0.4 nA over the measured window and the load's C V^2
    row, column = 4, 2
    half = characterise.window(characterise.SLEWS_NS[row], characterise.LOADS_PF[column])[1]
    load = characterise.LOADS_PF[column] * 1e-12
    hand = (2e-14 * corner.vdd - 4e-10 * corner.vdd * half * 1e-9 - load * corner.vdd ** 2) * 1e12
    energy = found["edges"][0]["energy_pJ"][row][column]
    print(f"  point {row} {column}: {energy * 1e3:.4f} fJ, by hand {hand * 1e3:.4f} fJ")
    assert energy == pytest.approx(hand, rel=1e-9)
