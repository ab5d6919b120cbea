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
    for pin in cell.family.INPUTS:
        area_n = sum(device.width * device.length for device in cell.devices() if device.gate == pin and device.kind == "n")
        area_p = sum(device.width * device.length for device in cell.devices() if device.gate == pin and device.kind == "p")
        hand = COX_NMOS * area_n + COX_PMOS * area_p
        measured = [arc["edges"][0]["input_capacitance_pF"][1][0] * 1000 for arc in data["arcs"] if arc["pin"] == pin]
        print(f"  {pin}: Cox W L = {hand:.2f} fF; charge over swing at 96.6 ps and 1 fF: "
              f"{', '.join(f'{value:.2f}' for value in measured)} fF")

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
