"""Leakage figure tests, against plain decks written apart from vumaj/scoring.py."""

from pathlib import Path

from vumaj import cells, scoring, sequential, sim

from plain import run as run_plain

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
CORNER = "typ_1p20V_25C"
VDD = 1.2

# Each leakage figure is to be within 2 % of the plain deck's
TOLERANCE = 0.02


def plain_corner():
    """The corner that the plain decks are written for: mos_tt, 1.2 V and 25 C."""
    corner = sim.corner(CORNER)
    assert (corner.section, corner.vdd, corner.temp) == ("mos_tt", VDD, 25.0), \
        f"{CORNER} is not the corner that the plain decks in tests/cases are written for"
    return corner


def netlist(name):
    path = EXTRACTED / f"{name}.spice"
    assert path.is_file(), f"{path} is missing, run make first"
    return path


def test_xor2_leakage_against_plain_deck(tmp_path):
    print("\nleakage: XOR2_X1 at A = B = 0 and at A = B = 1 against a plain deck written apart")
    target = scoring.library_target(cells.cell("XOR2_X1"), netlist("XOR2_X1"))
    result = scoring.leakage(target, plain_corner(), tmp_path / "leakage")

    # Pick the two states from the list of every input state
    measured = {}
    for level in (0, 1):
        found = [state["power_pW"] for state in result["states"] if state["A"] == level and state["B"] == level]
        assert len(found) == 1, f"{len(found)} states with A = B = {level} in {result['states']}"
        measured[level] = found[0]

    # Run the plain deck from tests/cases, one cell in each state
    plain_low, plain_high, y_low, y_high = run_plain("leakage_xor2_plain.sp", tmp_path / "plain", "plain_leakage", 4)
    plain = {0: plain_low, 1: plain_high}
    for level in (0, 1):
        print(f"  A = B = {level}: leakage {measured[level]:.3f} pW, plain deck {plain[level]:.3f} pW")
    print(f"  plain deck Y {y_low:.3g} V at A = B = 0 and {y_high:.3g} V at A = B = 1")

    # Check the deck's cells are at Y = A ^ B = 0
    assert y_low < 0.05 * VDD and y_high < 0.05 * VDD

    # Check the states lie more than two tolerances apart, so a swapped pair fails
    assert abs(plain_low - plain_high) > 2 * TOLERANCE * max(plain_low, plain_high)
    for level in (0, 1):
        assert abs(measured[level] - plain[level]) <= TOLERANCE * plain[level]


def test_c2r_held_leakage_against_plain_deck(tmp_path):
    print("\nleakage: C2R_X1 with Q held high and held low at A = 1, B = 0, RESET_B = 1 "
          "against a plain deck with no holding source")
    target = scoring.library_target(cells.cell("C2R_X1"), netlist("C2R_X1"))
    result = scoring.leakage(target, plain_corner(), tmp_path / "leakage")

    # Pair each state with its held Q, in the order of sequential.stable_states that leakage runs them in
    stable = sequential.stable_states(target.spec)
    listed = [{name: value for name, value in state.items() if name != "power_pW"} for state in result["states"]]
    assert listed == [levels for levels, _ in stable]
    wanted = {"A": 1, "B": 0, "RESET_B": 1}
    measured = {held: state["power_pW"] for state, (levels, held) in zip(result["states"], stable) if levels == wanted}
    assert sorted(measured) == [0, 1], f"A = 1, B = 0, RESET_B = 1 holds Q at {sorted(measured)}, not at 0 and 1"

    # Run the plain deck from tests/cases, one cell set by .nodeset at each level of Q
    plain_high, plain_low, q_high, q_low = run_plain("leakage_c2r_plain.sp", tmp_path / "plain", "plain_held", 4)
    plain = {0: plain_low, 1: plain_high}
    for held, name in ((1, "high"), (0, "low")):
        print(f"  Q held {name}: leakage {measured[held]:.3f} pW, plain deck {plain[held]:.3f} pW")
    print(f"  plain deck Q {q_high:.3g} V and {q_low:.3g} V")

    # Check the deck's cells hold the levels that .nodeset started them at
    assert q_high > 0.95 * VDD and q_low < 0.05 * VDD

    # Check the levels lie more than two tolerances apart, so a swapped pair fails
    assert abs(plain_high - plain_low) > 2 * TOLERANCE * max(plain_high, plain_low)
    for held in (0, 1):
        assert abs(measured[held] - plain[held]) <= TOLERANCE * plain[held]
