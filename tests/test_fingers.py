"""Finger count tests."""

import dataclasses
from pathlib import Path

import pytest

from vumaj import cells, layout, lef, schematic, sizing
from vumaj.layout import kdb
from vumaj.sizing import Candidate, SizingError

FAMILY = type("Family", (), {"SYMBOLS": ["wn_o", "nf_o"]})


def sizes_file(tmp_path, count):
    path = tmp_path / "CASE_X1.toml"
    path.write_text(f"[sizes]\nwn_o = 0.56\nnf_o = {count}\n")
    return path


# Size files

@pytest.mark.parametrize("count", ["0", "-1", "1.5", "2.0", "true", '"2"'])
def test_size_file_count_refused(tmp_path, count):
    print(f"\nfingers: a size file with nf_o = {count} is refused")
    with pytest.raises(cells.CellError) as error:
        cells.read_sizes(sizes_file(tmp_path, count), FAMILY)
    print(f"  {error.value}")
    assert "CASE_X1.toml" in str(error.value) and "nf_o" in str(error.value)


def test_size_file_count_of_one(tmp_path):
    print("\nfingers: a size file with nf_o = 1 is read")
    assert cells.read_sizes(sizes_file(tmp_path, "1"), FAMILY) == {"wn_o": 0.56, "nf_o": 1}


# Grids

@pytest.mark.parametrize("count", [0, -2, 1.5, 2.0, True])
def test_grid_count_refused(count):
    print(f"\nfingers: a grid holding nf_o = {count!r} is refused")
    with pytest.raises(SizingError) as error:
        sizing.points({"wn_o": [0.56], "nf_o": [1, count]}, ["wn_o", "nf_o"], "cells/case/case.py")
    print(f"  {error.value}")
    assert "cells/case/case.py" in str(error.value) and "nf_o" in str(error.value) and repr(count) in str(error.value)


def test_grid_counts_accepted():
    found = sizing.points({"wn_o": [0.56], "nf_o": [1, 2, 3]}, ["wn_o", "nf_o"], "case")
    print(f"\nfingers: a grid of counts 1 to 3 gives {len(found)} points")
    assert [point["nf_o"] for point in found] == [1, 2, 3]


# Drawing limits

@pytest.mark.parametrize("width, count, refused", [
    (0.15, 1, None), (0.145, 1, "width"), (0.56, 1, None), (0.56, 0, "count"), (0.56, -1, "count"),
    (0.56, 1.0, "count"), (0.5625, 2, "width"),
])
def test_finger_width_limits(width, count, refused):
    sizes = {"wn_o": width, "nf_o": count}
    print(f"\nfingers: wn_o = {width}, nf_o = {count!r} is {'refused for its ' + refused if refused else 'drawn'}")
    if refused:
        with pytest.raises(kdb.LayoutError) as error:
            kdb.finger_width("CASE_X1", sizes, "wn_o", "nf_o")
        print(f"  {error.value}")
        assert "CASE_X1" in str(error.value)

        # Only a count stops the sizing loop, a width fails its one candidate
        assert isinstance(error.value, kdb.FingerError) == (refused == "count")
    else:
        assert kdb.finger_width("CASE_X1", sizes, "wn_o", "nf_o") == round(width * 1000)


@pytest.mark.parametrize("needed, refused", [(3840, False), (3845, True)])
def test_room_limit(needed, refused):
    print(f"\nfingers: a row of {needed} nm in 3840 nm is {'refused' if refused else 'accepted'}")
    if refused:
        with pytest.raises(kdb.FingerError) as error:
            kdb.check_room("CASE_X1", "nf_o", 3, needed, 3840)
        assert "nf_o = 3" in str(error.value)
    else:
        kdb.check_room("CASE_X1", "nf_o", 3, needed, 3840)


@pytest.mark.parametrize("count", [1, 2, 5])
def test_finger_columns(count):
    gates, contacts = kdb.finger_columns(300, count)
    print(f"\nfingers: {count} fingers from a contact at 300 nm: gates {gates}, contacts {contacts}")
    pitch = kdb.GATE_L + 2 * kdb.CONT_GATE + kdb.CONT
    assert len(gates) == count and len(contacts) == count + 1
    assert all(later - earlier == pitch for earlier, later in zip(contacts, contacts[1:]))
    for gate, (left, right) in zip(gates, zip(contacts, contacts[1:])):
        assert gate - left - kdb.CONT // 2 == kdb.CONT_GATE
        assert right - kdb.CONT // 2 - (gate + kdb.GATE_L) == kdb.CONT_GATE


# Choice by a family's own terms

def made(index, delay, energy, area):
    candidate = Candidate(index, f"C{index}", {}, Path("."))
    candidate.delay_ps, candidate.energy_fJ, candidate.area_um2 = delay, energy, area
    return candidate


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_choice_without_area(order):
    print(f"\nfingers: the least delay-energy product ignores area, {order}")
    small, large = made(1, 100, 10, 10), made(2, 90, 10, 20)
    given = [small, large] if order == "as given" else [large, small]
    assert sizing.choose(given).name == "C1"
    assert sizing.choose(given, ("delay_ps", "energy_fJ")).name == "C2"


def test_choice_unknown_term_refused():
    with pytest.raises(SizingError):
        sizing.choose([made(1, 100, 10, 10)], ("delay_ps", "speed"))


# Largest counts that fit, judged by the loop's own signoff run

LARGEST = {
    "C2R_X1": ({"wn2": 0.55, "wp2": 1.075, "nf_out": 4, "wn_r": 0.96, "wp_r": 1.075}, "nf_out"),
    "FA_X1": ({"wn_c": 0.61, "wp_c": 0.99, "nf_c": 1, "wp_s": 0.65, "wn_o": 0.96, "nf_o": 2}, "nf_o"),
    "MAJ3_X1": ({"wn2": 0.74, "wp2": 1.12, "nf_out": 5}, "nf_out"),
    "XOR2_X1": ({"wn_out": 0.84, "wp_out": 1.24, "nf_out": 2}, "nf_out"),
}


def candidate_for(name, changes, folder):
    cell = cells.cell(name)
    sizes = {**cell.sizes, **changes}
    candidate = Candidate(0, f"{name}__largest", sizes, folder)
    copy = dataclasses.replace(cell, name=candidate.name, sizes=sizes)
    schematic.write(copy, folder)
    layout.draw(cell, sizes, folder, candidate.name)
    lef.write([copy], folder, folder / f"{candidate.name}.lef")
    candidate.config.write_text(sizing.config_text(candidate.name, candidate.folder))
    return cell, candidate


@pytest.mark.parametrize("name", sorted(LARGEST))
def test_largest_count_is_clean(name, tmp_path):
    changes, symbol = LARGEST[name]
    cell, candidate = candidate_for(name, changes, tmp_path / "largest")
    print(f"\nfingers: {name} with {symbol} = {changes[symbol]} in {cells.sites(cell.family, candidate.sizes)} "
          "sites, through signoff's DRC and LVS")
    sizing.judge(candidate)
    print(f"  {candidate.checks}")
    assert candidate.checks == "clean", candidate.reason

    # One finger more does not fit
    with pytest.raises(kdb.LayoutError) as error:
        layout.draw(cell, {**candidate.sizes, symbol: changes[symbol] + 1}, tmp_path / "more", "more")
    print(f"  one more: {error.value}")
    assert cells.shown(cell.family.SOURCE).as_posix() in str(error.value)
    assert f"{symbol} = {changes[symbol] + 1}" in str(error.value)


# A grid over the site budget

def test_count_over_the_budget_is_never_drawn(tmp_path):
    print("\nfingers: nf_out = 3 needs 15 sites of XOR2_X1's budget of 12, so the loop records it and never draws it")
    cell = cells.cell("XOR2_X1")
    committed = {path: path.read_bytes() for path in cell.folder.iterdir() if path.is_file()}
    candidates = [Candidate(index, f"XOR2_X1__c{index:03d}", {**cell.sizes, "nf_out": count}, tmp_path / f"c{index:03d}")
                  for index, count in enumerate((1, 3), 1)]
    pending = sizing.check_budget(cell, candidates, cell.family.SITE_BUDGET)
    print(f"  {candidates[1].name}: {candidates[1].status}, {candidates[1].reason}")
    assert pending == candidates[:1] and candidates[0].sites == 8
    assert (candidates[1].status, candidates[1].sites) == ("infeasible", 15)
    assert candidates[1].reason == "needs 15 sites, over the budget of 12"

    # A grid of that count alone stops the loop before anything is drawn or written
    grid = {symbol: [value] for symbol, value in cell.sizes.items()}
    grid["nf_out"] = [3]
    with pytest.raises(SizingError) as error:
        sizing.size("XOR2_X1", grid=grid, run_dir=tmp_path / "runs")
    print(f"  {error.value}")
    assert "cells/xor2/xor2.py" in str(error.value) and "budget of 12 sites" in str(error.value)
    assert {path: path.read_bytes() for path in cell.folder.iterdir() if path.is_file()} == committed
    assert not (tmp_path / "runs" / "XOR2_X1" / "preflight").exists()
    assert not (tmp_path / "runs" / "XOR2_X1" / "c001").exists()


@pytest.mark.parametrize("terms", [("delay_ps", "speed"), (), "delay_ps"])
def test_report_refuses_unknown_choice(terms):
    print(f"\nfingers: the sizing report refuses a choice of {terms!r}")
    with pytest.raises(SizingError) as error:
        sizing.choice_words(terms, "cells/case/CASE_X1.toml")
    print(f"  {error.value}")
    assert "cells/case/CASE_X1.toml" in str(error.value)


def test_report_names_the_choice():
    assert sizing.choice_words(("delay_ps", "energy_fJ"), "case") == "delay score and energy"
    assert sizing.choice_words(sizing.SCORES, "case") == "delay score, energy and area"
