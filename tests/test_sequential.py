"""State-holding cell tests: states, arcs, setting sequences and the statetable."""

from types import SimpleNamespace

import pytest

from vumaj import characterise, sequential
from vumaj.sequential import StateError

C2R = {"output": "Q", "node": "IQ", "reset": "RESET_B", "set_when": "A & B", "clear_when": "!A & !B"}


def c2r(**changes):
    return sequential.spec_of("CASE_X1", ("A", "B", "RESET_B"), ("Q",), dict(C2R, **changes))


def test_states_of_a_c_element_with_reset():
    print("\nsequential: held states of a C-element with an active-low reset")
    states = sequential.stable_states(c2r())
    held = sorted((tuple(levels.values()), output) for levels, output in states)
    for entry in held:
        print(f"  A B RESET_B = {entry[0]}, Q = {entry[1]}")
    assert len(held) == 10
    assert ((1, 0, 1), 0) in held and ((1, 0, 1), 1) in held
    assert ((1, 1, 1), 0) not in held and ((0, 0, 1), 1) not in held
    assert all(output == 0 for levels, output in held if levels[2] == 0)


def test_arcs_of_a_c_element_with_reset():
    print("\nsequential: the edges that move Q")
    found = {(arc.pin, arc.pin_edge, arc.output_edge, tuple(level for name, level in arc.levels if name != arc.pin),
              arc.held) for arc in sequential.arcs(c2r())}
    for entry in sorted(found):
        print(f"  {entry}")

    # Each data input with the other already at the new level
    assert ("A", "rise", "rise", (1, 1), 0) in found and ("A", "fall", "fall", (0, 1), 1) in found
    assert ("B", "rise", "rise", (1, 1), 0) in found and ("B", "fall", "fall", (0, 1), 1) in found

    # RESET_B falls from every state that holds Q high, and rises only with A and B high
    falls = sorted(levels for pin, edge, _, levels, _ in found if pin == "RESET_B" and edge == "fall")
    rises = sorted(levels for pin, edge, _, levels, _ in found if pin == "RESET_B" and edge == "rise")
    assert falls == [(0, 1), (1, 0), (1, 1)]
    assert rises == [(1, 1)]
    assert len(found) == 8


def test_release_with_one_input_high_leaves_q_low():
    print("\nsequential: releasing RESET_B with A high and B low")
    state = c2r()
    assert sequential.next_state(state, {"A": 1, "B": 0, "RESET_B": 1}, 0) == 0
    assert sequential.next_state(state, {"A": 1, "B": 1, "RESET_B": 1}, 0) == 1
    assert sequential.next_state(state, {"A": 1, "B": 1, "RESET_B": 0}, 1) == 0


@pytest.mark.parametrize("held", [0, 1])
def test_setting_sequence_reaches_each_state(held):
    print(f"\nsequential: setting sequences to every state holding Q = {held}")
    state = c2r()
    for levels, output in sequential.stable_states(state):
        if output != held:
            continue
        sequence = sequential.setting_sequence(state, levels, held)
        value = 0
        for step, vector in enumerate(sequence):
            value = sequential.next_state(state, vector, value)
            assert step > 0 or vector["RESET_B"] == 0, "the first vector must assert the reset"
        print(f"  {levels} in {len(sequence)} vectors")
        assert sequence[-1] == levels and value == held
        for before, after in zip(sequence, sequence[1:]):
            assert sum(before[name] != after[name] for name in before) == 1


def test_statetable_rows():
    print("\nsequential: statetable rows")
    rows = sequential.statetable(c2r())
    for row in rows:
        print(f"  {row}")
    assert rows == ["- - L : - : L", "L L H : - : L", "L H H : - : N", "H L H : - : N", "H H H : - : H"]


def test_without_reset():
    print("\nsequential: a C-element with no reset")
    state = sequential.spec_of("CASE_X1", ("A", "B"), ("Q",), dict(C2R, reset=""))
    assert sequential.statetable(state) == ["L L : - : L", "L H : - : N", "H L : - : N", "H H : - : H"]
    assert len(sequential.arcs(state)) == 4
    sequence = sequential.setting_sequence(state, {"A": 0, "B": 1}, 1)
    print(f"  to A=0 B=1 holding 1: {sequence}")
    assert sequence[0] == {"A": 0, "B": 0} and sequence[-1] == {"A": 0, "B": 1}


def test_reset_pin_not_named():
    print("\nsequential: a reset pin that STATE does not name")
    with pytest.raises(StateError) as caught:
        c2r(reset="")
    print(f"  refused: {caught.value}")
    assert "CASE_X1" in str(caught.value) and "RESET_B" in str(caught.value) and "no reset pin" in str(caught.value)


def test_reset_pin_not_an_input():
    print("\nsequential: STATE names a reset pin that is not an input")
    with pytest.raises(StateError) as caught:
        c2r(reset="CLEAR_B")
    print(f"  refused: {caught.value}")
    assert "CASE_X1" in str(caught.value) and "CLEAR_B" in str(caught.value)


def test_undefined_state():
    print("\nsequential: a state that both sets and clears the output")
    with pytest.raises(StateError) as caught:
        c2r(set_when="A | B", clear_when="!A | !B")
    message = str(caught.value)
    print(f"  refused: {message}")
    assert "CASE_X1" in message and "undefined" in message
    assert "A=0 B=1" in message or "A=1 B=0" in message


@pytest.mark.parametrize("key", ["output", "set_when", "node"])
def test_garbled_state(key):
    print(f"\nsequential: STATE without {key}")
    broken = dict(C2R)
    del broken[key]
    with pytest.raises(StateError) as caught:
        sequential.spec_of("CASE_X1", ("A", "B", "RESET_B"), ("Q",), broken)
    print(f"  refused: {caught.value}")
    assert key in str(caught.value)


def test_characteriser_stops_on_an_undefined_state(tmp_path):
    print("\nsequential: the characteriser stops on a family whose state is undefined, naming cell and state")
    family = SimpleNamespace(INPUTS=["A", "B", "RESET_B"], OUTPUTS=["Q"], FUNCTIONS={},
                             STATE=dict(C2R, set_when="A | B", clear_when="!A | !B"))
    cell = SimpleNamespace(name="CASE_X1", family=family)
    netlist = tmp_path / "CASE_X1.spice"
    netlist.write_text(".subckt CASE_X1 A B RESET_B Q VDD VSS\n.ends\n")
    with pytest.raises(StateError) as caught:
        characterise.arc_jobs(cell, "typ_1p20V_25C", netlist)
    print(f"  refused: {caught.value}")
    assert "CASE_X1" in str(caught.value) and "undefined" in str(caught.value)


@pytest.mark.parametrize("holding, held, words", [(2e-11, 1, None), (-2e-11, 0, None), (2e-8, 1, "carries"),
                                                   (-2e-8, 0, "carries")],
                         ids=["high_small", "low_small", "high_fight", "low_fight"])
def test_held_power(holding, held, words):
    print(f"\nsequential: held power with {holding:g} A through the holding source, output {held}")
    supply = -1e-10
    if words:
        with pytest.raises(StateError) as caught:
            sequential.held_power(1.2, supply, holding, held)
        print(f"  refused: {caught.value}")
        assert words in str(caught.value)
        return
    power = sequential.held_power(1.2, supply, holding, held)
    expected = -(supply + (holding if held else 0)) * 1.2e12
    print(f"  {power:.2f} pW")
    assert power == pytest.approx(expected)
