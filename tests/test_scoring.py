"""Scoring-point bench tests."""

import bisect
import os
from pathlib import Path

import pytest

from vumaj import extract, liberty, scoring, sim

ROOT = Path(__file__).resolve().parents[1]
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" \
    / "sg13g2_stdcell_typ_1p20V_25C.lib"
VDD = 1.2

# Gate-oxide capacitance of the kit's thin devices, 3.9 e0 / toxo of sg13g2_moslv_mod.lib, in fF/um2
COX_NMOS = 3.9 * 8.854e-3 / 2.2404e-3
COX_PMOS = 3.9 * 8.854e-3 / 1.9704e-3


@pytest.fixture(scope="module")
def kit_netlists():
    print("\nscoring: signoff extract of sg13g2_inv_1 and sg13g2_xor2_1")
    return extract.extract(["sg13g2_inv_1", "sg13g2_xor2_1"])


@pytest.fixture(scope="module")
def kit_score(kit_netlists, tmp_path_factory):
    target = scoring.Target("sg13g2_xor2_1", (str(kit_netlists["sg13g2_xor2_1"]),), ("A", "B"), ("X",),
                            (("X", "A ^ B"),))
    result = scoring.score(target, sim.corner("typ_1p20V_25C"), kit_netlists["sg13g2_inv_1"],
                           tmp_path_factory.mktemp("kit_xor2"))
    for arc in result["arcs"]:
        print(f"  {arc['pin']} {arc['state']} {arc['pin_edge']} -> X {arc['output_edge']}: {arc['delay_ps']:.1f} ps")
    return result


@pytest.fixture(scope="module")
def kit_cells():
    groups = liberty.parse(KIT_LIB.read_text(), KIT_LIB)[0][3]
    return {group[1]: group for group in groups if group[0] == "cell"}


def child(group, kind, name=None, **attributes):
    for entry in group[3]:
        if entry[0] == kind and (name is None or entry[1] == name) and \
                all(entry[2].get(key) == value for key, value in attributes.items()):
            return entry
    raise AssertionError(f"no {kind} {name or ''} {attributes} in {group[0]} {group[1]}")


def interpolate(table, slew, load):
    """Bilinear value of a kit table at an input slew and a load, in ns and pF."""
    index_1 = [float(value) for value in table[2]["index_1"][0].strip('"').split(",")]
    index_2 = [float(value) for value in table[2]["index_2"][0].strip('"').split(",")]
    values = liberty.values_of(table)
    row = min(max(bisect.bisect(index_1, slew) - 1, 0), len(index_1) - 2)
    column = min(max(bisect.bisect(index_2, load) - 1, 0), len(index_2) - 2)
    x = (slew - index_1[row]) / (index_1[row + 1] - index_1[row])
    y = (load - index_2[column]) / (index_2[column + 1] - index_2[column])
    low = values[row][column] * (1 - y) + values[row][column + 1] * y
    high = values[row + 1][column] * (1 - y) + values[row + 1][column + 1] * y
    return low * (1 - x) + high * x


def capacitance(cell, pin, edge):
    return float(child(cell, "pin", pin)[2][f"{edge}_capacitance"])


@pytest.mark.parametrize("pin_edge", ["rise", "fall"])
def test_kit_xor2_against_its_liberty(kit_score, kit_cells, pin_edge):
    print(f"\nscoring: kit sg13g2_xor2_1, A {pin_edge} with B low, against the kit's typical Liberty")
    inverter, xor = kit_cells["sg13g2_inv_1"], kit_cells["sg13g2_xor2_1"]
    load = 4 * capacitance(inverter, "A", pin_edge)
    pin_load = capacitance(xor, "A", pin_edge)

    # Driver: its input moves against the pin, so the pin's edge is the inverter's output edge
    driver = child(child(inverter, "pin", "Y"), "timing", related_pin="A")
    driver_delay = interpolate(child(driver, f"cell_{pin_edge}"), 0.0966, pin_load)
    driver_slew = interpolate(child(driver, f"{pin_edge}_transition"), 0.0966, pin_load)

    # Cell: with B low the output follows A
    arc = child(child(xor, "pin", "X"), "timing", related_pin="A", when="!B")
    cell_delay = interpolate(child(arc, f"cell_{pin_edge}"), driver_slew, load)
    expected = (driver_delay + cell_delay) * 1000
    measured = next(arc["delay_ps"] for arc in kit_score["arcs"]
                    if arc["pin"] == "A" and arc["state"] == {"B": 0} and arc["pin_edge"] == pin_edge)
    print(f"  Liberty: driver {driver_delay * 1000:.1f} ps + cell {cell_delay * 1000:.1f} ps = {expected:.1f} ps; "
          f"bench {measured:.1f} ps")
    assert abs(measured - expected) <= 0.15 * expected

    # Energy: both cells' internal energy and the C V^2 that the supply puts on each rising node
    driver_power = child(child(inverter, "pin", "Y"), "internal_power", related_pin="A")
    cell_power = child(child(xor, "pin", "X"), "internal_power", related_pin="A", when="!B")
    internal = interpolate(child(driver_power, f"{pin_edge}_power"), 0.0966, pin_load) \
        + interpolate(child(cell_power, f"{pin_edge}_power"), driver_slew, load)
    charged = (pin_load + load) * VDD * VDD if pin_edge == "rise" else 0.0
    expected_energy = (internal + charged) * 1000
    energy = next(entry["energy_fJ"] for entry in kit_score["energies"]
                  if entry["pin"] == "A" and entry["state"] == {"B": 0} and entry["pin_edge"] == pin_edge)
    print(f"  Liberty: {internal * 1000:.2f} fJ internal + {charged * 1000:.2f} fJ C V^2 = {expected_energy:.2f} fJ; "
          f"bench {energy:.2f} fJ")
    assert expected_energy / 1.5 <= energy <= expected_energy * 1.5


def test_input_capacitance_against_gate_area():
    print("\nscoring: XOR2_X1 input capacitance against Cox times the gate area of each pin")
    from vumaj import cells, characterise

    cell = cells.cell("XOR2_X1")
    data = characterise.load("XOR2_X1", "typ_1p20V_25C")
    netlist = characterise.EXTRACTED / "XOR2_X1.spice"
    assert netlist.is_file(), f"{netlist} is missing, run make first"
    current = characterise.fingerprint(cell, sim.corner("typ_1p20V_25C"), netlist)
    assert data.get("fingerprint") == current, "build/char/XOR2_X1/typ_1p20V_25C.json is out of date, run make first"
    for pin in cell.family.INPUTS:
        area_n = sum(device.width * device.length for device in cell.devices() if device.gate == pin and device.kind == "n")
        area_p = sum(device.width * device.length for device in cell.devices() if device.gate == pin and device.kind == "p")
        hand = COX_NMOS * area_n + COX_PMOS * area_p
        measured = [arc["edges"][0]["input_capacitance_pF"][1][0] * 1000 for arc in data["arcs"] if arc["pin"] == pin]
        print(f"  {pin}: Cox W L = {hand:.2f} fF; charge over swing at 96.6 ps and 1 fF: "
              f"{', '.join(f'{value:.2f}' for value in measured)} fF")
        assert measured, f"XOR2_X1 has no characterised arc from {pin}"

        # A switching gate holds about two thirds of Cox W L, plus overlap and wiring
        for value in measured:
            assert 0.5 * hand <= value <= 1.0 * hand


def test_unknown_port(kit_netlists, tmp_path):
    print("\nscoring: a target whose port is neither an input nor an output")
    target = scoring.Target("sg13g2_xor2_1", (str(kit_netlists["sg13g2_xor2_1"]),), ("A",), ("X",),
                            (("X", "A"),))
    with pytest.raises(scoring.ScoringError) as caught:
        scoring.score(target, sim.corner("typ_1p20V_25C"), kit_netlists["sg13g2_inv_1"], tmp_path)
    print(f"  refused: {caught.value}")
    assert "B" in str(caught.value)


def test_missing_netlist(kit_netlists, tmp_path):
    print("\nscoring: a target whose netlist does not exist")
    target = scoring.Target("XOR2_X1", (str(tmp_path / "XOR2_X1.spice"),), ("A", "B"), ("Y",), (("Y", "A ^ B"),))
    with pytest.raises(scoring.ScoringError) as caught:
        scoring.score(target, sim.corner("typ_1p20V_25C"), kit_netlists["sg13g2_inv_1"], tmp_path / "run")
    print(f"  refused: {caught.value}")
    assert "XOR2_X1.spice" in str(caught.value)


# Slowest-arc pickers, with the decks stubbed

def stub_transitions(monkeypatch, slow_name):
    """Every transition deck returns 100 ps on both edges, and slow_name's 130 ps on its falling edge."""
    def run(arguments):
        target, transition = arguments[0], arguments[1]
        arcs = [{"pin": transition.pin, "output": output, "state": dict(transition.state), "pin_edge": edge,
                 "output_edge": edge, "delay_ps": 130.0 if transition.name == slow_name and edge == "fall" else 100.0}
                for output, _ in transition.sensitised for edge in ("rise", "fall")]
        energies = [{"pin": transition.pin, "state": dict(transition.state), "pin_edge": edge, "energy_fJ": 10.0}
                    for edge in ("rise", "fall")]
        return {"arcs": arcs, "energies": energies, "pin": transition.pin, "capacitance_fF": [4.0, 4.0], "deck": ""}
    monkeypatch.setattr(scoring, "run_transition", run)


@pytest.mark.parametrize("place", ["first", "last"])
def test_slowest_arc_picked(monkeypatch, tmp_path, place):
    target = scoring.Target("CASE", ("case.spice",), ("A", "B"), ("Y",), (("Y", "A ^ B"),))
    names = [transition.name for transition in scoring.transitions(target)]
    slow = names[0] if place == "first" else names[-1]
    print(f"\nscoring: the slowest of {len(names)} transitions placed {place} ({slow})")
    stub_transitions(monkeypatch, slow)
    result = scoring.score(target, sim.corner("typ_1p20V_25C"), Path("inv.spice"), tmp_path)
    print(f"  picked {result['slowest']['pin']} {result['slowest']['state']} {result['slowest']['pin_edge']}, "
          f"{result['delay_ps']} ps")
    assert result["delay_ps"] == 130.0
    assert scoring.Transition(result["slowest"]["pin"], tuple(result["slowest"]["state"].items()), ()).name == slow
    assert result["slowest"]["pin_edge"] == "fall"


def stub_held(monkeypatch, slow_name, delay=130.0):
    """Every held deck returns 100 ps, and slow_name's the given delay."""
    def run(arguments):
        target, state, arc = arguments[0], arguments[1], arguments[2]
        return {"arc": {"pin": arc.pin, "output": state.output, "state": dict(arc.levels), "pin_edge": arc.pin_edge,
                        "output_edge": arc.output_edge, "delay_ps": delay if arc.name == slow_name else 100.0,
                        "name": arc.name},
                "energy_fJ": 10.0, "capacitance_fF": 4.0, "deck": ""}
    monkeypatch.setattr(scoring, "run_held", run)


def c_element():
    from vumaj import cells

    return scoring.library_target(cells.cell("C2R_X1"), "c2r.spice")


def data_arcs(target):
    from vumaj import sequential

    state = target.spec
    return [arc.name for arc in sequential.arcs(state) if arc.pin != state.reset]


@pytest.mark.parametrize("place", ["first", "last"])
def test_slowest_data_arc_of_a_held_cell(monkeypatch, tmp_path, place):
    target = c_element()
    names = data_arcs(target)
    slow = names[0] if place == "first" else names[-1]
    print(f"\nscoring: C2R_X1 with the slowest of {len(names)} data arcs placed {place} ({slow})")
    stub_held(monkeypatch, slow)
    result = scoring.score(target, sim.corner("typ_1p20V_25C"), Path("inv.spice"), tmp_path)
    print(f"  picked {result['slowest']['name']}, {result['delay_ps']} ps")
    assert result["delay_ps"] == 130.0 and result["slowest"]["name"] == slow


def test_reset_arc_never_scores(monkeypatch, tmp_path):
    from vumaj import sequential

    target = c_element()
    state = target.spec
    reset = next(arc.name for arc in sequential.arcs(state) if arc.pin == state.reset)
    print(f"\nscoring: C2R_X1 with its reset arc {reset} slowest of all")
    stub_held(monkeypatch, reset, delay=500.0)
    result = scoring.score(target, sim.corner("typ_1p20V_25C"), Path("inv.spice"), tmp_path)
    print(f"  scored {result['delay_ps']} ps, reset arcs {[arc['delay_ps'] for arc in result['reset_arcs']]}")
    assert result["delay_ps"] == 100.0
    assert max(arc["delay_ps"] for arc in result["reset_arcs"]) == 500.0
