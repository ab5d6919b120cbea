"""Kit comparison tests."""

import os
import shutil
from pathlib import Path

import pytest

from vumaj import cells, compare, extract, liberty, scoring, sim

from plain import run as run_plain

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_LIB = KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CORNER = "typ_1p20V_25C"


@pytest.fixture(scope="module")
def netlists():
    return extract.extract(["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_xor2_1"])


def case_cell(tmp_path, composite, name="CASEXOR_X1"):
    """A copy of the XOR2 family under another name with the composite given."""
    folder = tmp_path / "cells" / "casexor"
    folder.mkdir(parents=True)
    source = (ROOT / "cells" / "xor2" / "xor2.py").read_text()
    source = source.replace('CELLS = ["XOR2_X1"]', f'CELLS = ["{name}"]')
    start = source.index("COMPOSITE =")
    end = source.index("\n", start)
    source = source[:start] + f"COMPOSITE = {composite!r}" + source[end:]
    (folder / "casexor.py").write_text(source)
    shutil.copyfile(ROOT / "cells" / "xor2" / "XOR2_X1.toml", folder / f"{name}.toml")
    return cells.cell(name, tmp_path / "cells")


def test_delay_against_plain_deck(netlists, tmp_path):
    print("\ncompare: the kit xor2_1's A rise with B low against a plain deck written apart")
    target, sites = compare.composite(cells.cell("XOR2_X1"), tmp_path)
    result = scoring.score(target, sim.corner(CORNER), netlists["sg13g2_inv_1"], tmp_path / "score")
    measured = next(arc["delay_ps"] for arc in result["arcs"]
                    if arc["pin"] == "A" and arc["state"] == {"B": 0} and arc["pin_edge"] == "rise")

    # Run the plain deck from tests/cases with the kit and the extracted netlists filled in
    plain = run_plain("compare_xor2_plain.sp", tmp_path / "plain", "plain_delay", 1)[0] * 1e12
    print(f"  comparison {measured:.2f} ps, plain deck {plain:.2f} ps")
    assert sites == 8
    assert abs(measured - plain) <= 0.01 * plain


def test_energy_against_cv2(netlists, tmp_path):
    print("\ncompare: energy of a kit inverter with 100 fF on its output against C V^2")
    load = 100e-15
    netlist = tmp_path / "caseload.spice"
    netlist.write_text(f"* case: a kit inverter with {load * 1e15:g} fF on its output\n"
                       ".subckt CASELOAD A Y VDD VSS\n"
                       "x1 Y A VDD VSS sg13g2_inv_2\n"
                       f"cload Y VSS {load:g}\n"
                       ".ends\n")
    target = scoring.Target("CASELOAD", (str(netlists["sg13g2_inv_2"]), str(netlist)), ("A",), ("Y",), (("Y", "!A"),))
    result = scoring.score(target, sim.corner(CORNER), netlists["sg13g2_inv_1"], tmp_path / "score")

    # The supply charges the 100 fF, four load inverters and the inverter's own pin once in two edges
    groups = {group[1]: group for group in liberty.parse(KIT_LIB.read_text(), KIT_LIB)[0][3] if group[0] == "cell"}

    def pin(name):
        entry = next(entry for entry in groups[name][3] if entry[0] == "pin" and entry[1] == "A")
        return float(entry[2]["capacitance"]) * 1e-12

    charged = load + 4 * pin("sg13g2_inv_1") + pin("sg13g2_inv_2")
    hand = 0.5 * charged * 1.2 ** 2 * 1e15
    print(f"  C = {charged * 1e15:.2f} fF, C V^2 / 2 = {hand:.2f} fJ; bench {result['energy_fJ']:.2f} fJ")
    assert abs(result["energy_fJ"] - hand) <= 0.10 * hand


def test_cell_without_composite(tmp_path):
    print("\ncompare: a cell whose family names no composite")
    cell = case_cell(tmp_path, [])
    with pytest.raises(compare.CompareError) as caught:
        compare.composite(cell, tmp_path / "out")
    print(f"  refused: {caught.value}")
    assert "CASEXOR_X1" in str(caught.value) and "no kit composite" in str(caught.value)


def test_composite_with_unknown_kit_cell(tmp_path):
    print("\ncompare: a composite that names a cell the kit does not have")
    cell = case_cell(tmp_path, [("nokit_xor2_1", {"A": "A", "B": "B", "X": "Y"})])
    with pytest.raises(compare.CompareError) as caught:
        compare.composite(cell, tmp_path / "out")
    print(f"  refused: {caught.value}")
    assert "nokit_xor2_1" in str(caught.value)
    assert not (tmp_path / "out").exists()


def test_composite_leaving_a_pin_open(tmp_path):
    print("\ncompare: a composite entry that leaves a kit pin unconnected")
    cell = case_cell(tmp_path, [("sg13g2_xor2_1", {"A": "A", "X": "Y"})])
    with pytest.raises(compare.CompareError) as caught:
        compare.composite(cell, tmp_path / "out")
    print(f"  refused: {caught.value}")
    assert "sg13g2_xor2_1" in str(caught.value) and "B" in str(caught.value)


def test_report_states_a_loss_plainly():
    print("\ncompare: the report's words for a win and for a loss")
    ours = {"delay_ps": 110.0, "energy_fJ": 9.0}
    theirs = {"delay_ps": 100.0, "energy_fJ": 10.0}
    assert compare.verdict(ours, theirs, "delay_ps", "delay") == "10.0 % more delay"
    assert compare.verdict(ours, theirs, "energy_fJ", "energy") == "10.0 % less energy"
    assert compare.verdict(theirs, ours, "delay_ps", "delay") == "9.1 % less delay"


def test_c_element_against_plain_deck(tmp_path):
    print("\ncompare: C2R_X1's A rise with B high against a plain deck written apart")
    netlists = extract.extract(["C2R_X1", "sg13g2_inv_1"])
    assert extract.ports(netlists["C2R_X1"], "C2R_X1") == ["A", "B", "RESET_B", "Q", "VDD", "VSS"]
    target = scoring.library_target(cells.cell("C2R_X1"), netlists["C2R_X1"])
    result = scoring.score(target, sim.corner(CORNER), netlists["sg13g2_inv_1"], tmp_path / "score")
    measured = next(arc["delay_ps"] for arc in result["arcs"] if arc["pin"] == "A" and arc["pin_edge"] == "rise")

    before, plain = run_plain("c2r_plain.sp", tmp_path / "plain", "plain_c2", 2)
    plain *= 1e12
    print(f"  Q before the edge {before:.3f} V; comparison {measured:.2f} ps, plain deck {plain:.2f} ps")
    assert before < 0.06
    assert abs(measured - plain) <= 0.01 * plain


@pytest.mark.parametrize("case", ["missing", "unknown_cell", "wrong_ports"])
def test_bad_tile(tmp_path, monkeypatch, case):
    print(f"\ncompare: a tile construction that is {case.replace('_', ' ')}")
    cell = cells.cell("C2R_X1")
    path = tmp_path / "tile.spice"
    if case == "unknown_cell":
        path.write_text(".subckt CASE_TILE A B RESET_B Q VDD VSS\nx1 Q A B RESET_B VDD VSS nokit_c2_1\n.ends\n")
    elif case == "wrong_ports":
        path.write_text(".subckt CASE_TILE A B Q VDD VSS\nx1 Q A B VDD VSS sg13g2_and2_1\n.ends\n")
    with pytest.raises(compare.CompareError) as caught:
        compare.tile(cell, path)
    print(f"  refused: {caught.value}")
    words = {"missing": "missing", "unknown_cell": "nokit_c2_1", "wrong_ports": "ports"}[case]
    assert words in str(caught.value)


# Per-pin and reset pickers

def arc(pin, delay, edge="rise"):
    return {"pin": pin, "output": "Q", "state": {}, "pin_edge": edge, "output_edge": edge, "delay_ps": delay}


@pytest.mark.parametrize("order", ["slowest first", "slowest last"])
def test_pin_delays_take_the_slowest(order):
    print(f"\ncompare: each data pin's slowest arc, {order}")
    target = scoring.library_target(cells.cell("C2R_X1"), "c2r.spice")
    arcs = [arc("A", 250.0), arc("A", 240.0, "fall"), arc("B", 210.0), arc("B", 260.0, "fall")]
    if order == "slowest last":
        arcs = [arcs[1], arcs[0], arcs[2], arcs[3]]
    else:
        arcs = [arcs[0], arcs[1], arcs[3], arcs[2]]
    found = compare.pin_delays(target, arcs)
    print(f"  {found}")
    assert found == {"A": 250.0, "B": 260.0}


@pytest.mark.parametrize("order", ["slowest first", "slowest last"])
def test_reset_delays_take_the_slowest(order):
    print(f"\ncompare: the slowest reset arc of each output edge, {order}")
    target = scoring.library_target(cells.cell("C2R_X1"), "c2r.spice")
    falls = [arc("RESET_B", 210.0, "fall"), arc("RESET_B", 190.0, "fall"), arc("RESET_B", 170.0, "fall")]
    arcs = [arc("RESET_B", 240.0, "rise")] + (falls if order == "slowest first" else falls[::-1])
    found = compare.reset_delays(target, arcs)
    print(f"  {found}")
    assert found == {"rise": 240.0, "fall": 210.0}


@pytest.mark.parametrize("picker, arcs, words", [
    ("pin_delays", [arc("A", 250.0)], "from B"),
    ("reset_delays", [arc("RESET_B", 210.0, "fall")], "rising"),
], ids=["no_arc_from_b", "no_reset_raising_q"])
def test_missing_arc_refused(picker, arcs, words):
    print(f"\ncompare: {picker} on C2R_X1 arcs that lack one ({words})")
    target = scoring.library_target(cells.cell("C2R_X1"), "c2r.spice")
    with pytest.raises(compare.CompareError) as caught:
        getattr(compare, picker)(target, arcs)
    print(f"  refused: {caught.value}")
    assert "C2R_X1" in str(caught.value) and words in str(caught.value)


def test_report_refuses_a_missing_pin():
    print("\ncompare: the C-element table with no figure for B")
    figures = {"name": "C2R_X1", "sites": 9, "pin_delay_ps": {"A": 250.0}, "reset_ps": {"rise": 240.0, "fall": 210.0},
               "reset_worst_ps": 240.0, "delay_ps": 250.0, "energy_fJ": 25.0, "capacitance_fF": {"A": 4.9},
               "leakage_pW": 120.0, "area_um2": 16.33}
    with pytest.raises(compare.CompareError) as caught:
        compare.held_section([(cells.cell("C2R_X1"), figures, dict(figures, name="C2_TILE_AO"))])
    print(f"  refused: {caught.value}")
    assert "no arc from B" in str(caught.value)


# Wiring capacitors

CASES = ROOT / "tests" / "cases"
WIRE_CASE = CASES / "wiring_case.spice"
PAIR_CASE = CASES / "wiring_composite.spice"


def case_copy(tmp_path, old, new, name="wiring_case.spice"):
    """The wiring case with one piece of text replaced, under tmp_path."""
    text = WIRE_CASE.read_text()
    assert old in text, old
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_strip_removes_every_capacitor(tmp_path):
    print("\ncompare: the wiring case without its capacitors")
    out = extract.strip_wiring(WIRE_CASE, tmp_path / "bare")
    original = WIRE_CASE.read_bytes().split(b"\n")
    stripped = out.read_bytes().split(b"\n")

    # Compare every line byte for byte, the capacitors picked by their first letter alone
    kept = [row for row in original if not row[:1] in (b"C", b"c")]
    print(f"  {len(original)} lines, {len(original) - len(kept)} capacitors removed, first line {stripped[0]!r}")
    assert out == tmp_path / "bare" / "wiring_case.spice"
    assert len(original) - len(kept) == 8
    assert stripped[0].startswith(b"* wiring_case.spice") and b"vumaj/extract.py" in stripped[0]
    assert stripped[1:] == kept
    assert b"+ w=0.4u l=0.13u pre_layout=0" in stripped and any(b"ad=57f" in row for row in stripped)
    assert extract.wiring([out], "CASE_WIRE", "mid") == 0.0


def test_strip_refuses_to_overwrite(tmp_path):
    print("\ncompare: a copy without wiring into the netlist's own folder")
    path = case_copy(tmp_path, "Cw0", "Cw0")
    with pytest.raises(extract.ExtractError) as caught:
        extract.strip_wiring(path, tmp_path)
    print(f"  refused: {caught.value}")
    assert "overwrite" in str(caught.value)
    assert path.read_text() == WIRE_CASE.read_text()


@pytest.mark.parametrize("old, new, words", [
    ("Cw3 Y mid 2.5e-16", "Cw3 Y mid", "cannot read the capacitor 'Cw3"),
    ("Cw3 Y mid 2.5e-16", "Cw3 Y mid 2.5x", "cannot read the capacitor 'Cw3"),
    ("Cw3 Y mid 2.5e-16", "Cw3 Y mid 2.5e-16 m=2", "cannot read the capacitor 'Cw3"),
    ("Cw3 Y mid 2.5e-16", "Cw3 Y mid {cwire}", "cannot read the capacitor 'Cw3"),
    ("Cw3 Y mid 2.5e-16", "Cw3 Y Y 2.5e-16", "both ends on Y"),
    ("Cw3 Y mid 2.5e-16", "Cw3 Y mid 2.5e-16\n+ 1f", "continuation"),
    ("X1 mid A VDD VDD", "* pmos\n+ mid A VDD VDD", "continuation"),
    ("sg13_lv_nmos ad=0.2516p", "sg13_lv_nmos ad= 0.2516p", "cannot read the instance 'X2"),
    ("Cw5 A VSS", "L5 A VSS", "of a kind"),
    ("Cw5 A VSS 3.2394e-16", ".include 'more.spice'", "not read here"),
    (".ends CASE_WIRE", "", "has no .ends"),
    (".subckt CASE_WIRE A Y VDD VSS", "", "outside every subcircuit"),
], ids=["no_value", "garbled_value", "extra_field", "parameter_value", "both_ends_on_one_net",
        "continued_capacitor", "continuation_after_comment", "garbled_instance", "inductor", "include",
        "no_ends", "no_subckt_line"])
def test_strip_refuses_a_garbled_netlist(tmp_path, old, new, words):
    print(f"\ncompare: the wiring case with {old!r} made {new!r}")
    path = case_copy(tmp_path, old, new)
    for action in (lambda: extract.strip_wiring(path, tmp_path / "bare"),
                   lambda: extract.wiring([path], "CASE_WIRE", "A")):
        with pytest.raises(extract.ExtractError) as caught:
            action()
        print(f"  refused: {caught.value}")
        assert words in str(caught.value)
    assert not (tmp_path / "bare").exists()


@pytest.mark.parametrize("text, words", [("* a netlist of comments alone\n", "holds no .subckt"),
                                         (None, "netlist not found")], ids=["comments_alone", "missing"])
def test_strip_refuses_a_file_without_subcircuit(tmp_path, text, words):
    print(f"\ncompare: stripping a netlist that is {'missing' if text is None else 'comments alone'}")
    path = tmp_path / "empty.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(extract.ExtractError) as caught:
        extract.strip_wiring(path, tmp_path / "bare")
    print(f"  refused: {caught.value}")
    assert words in str(caught.value)


def swapped(tmp_path):
    """The wiring case with the two nodes of every capacitor exchanged."""
    rows = []
    for row in WIRE_CASE.read_text().split("\n"):
        fields = row.split()
        rows.append(" ".join([fields[0], fields[2], fields[1], fields[3]]) if row[:1] in "Cc" and row else row)
    path = tmp_path / "wiring_swapped.spice"
    path.write_text("\n".join(rows))
    return path


@pytest.mark.parametrize("order", ["as written", "nodes exchanged"])
def test_net_wiring_by_hand(tmp_path, order):
    print(f"\ncompare: wiring of each net of the wiring case, capacitor nodes {order}")
    path = WIRE_CASE if order == "as written" else swapped(tmp_path)

    # mid: A 1.36197, VDD 0.25, VSS 0.41, Y 0.25, ground 0.7 fF, on either node of its capacitors
    hand = {"mid": 1.36197 + 0.25 + 0.41 + 0.25 + 0.7, "A": 1.36197 + 0.32394, "Y": 0.25 + 0.12 + 0.075,
            "VDD": 0.25 + 0.075, "vss": 0.41 + 0.32394}
    for net, value in hand.items():
        found = extract.wiring([path], "CASE_WIRE", net)
        print(f"  {net}: {found:.5f} fF, by hand {value:.5f} fF")
        assert found == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("net, name", [("nonet", "CASE_WIRE"), ("mid", "CASE_NONE")], ids=["net", "subcircuit"])
def test_net_wiring_of_a_missing_net(net, name):
    print(f"\ncompare: wiring of net {net} in {name}, which the wiring case lacks")
    with pytest.raises(extract.ExtractError) as caught:
        extract.wiring([WIRE_CASE], name, net)
    print(f"  refused: {caught.value}")
    assert (net if name == "CASE_WIRE" else name) in str(caught.value)


def test_composite_wiring_by_hand():
    print("\ncompare: wiring of the nets of a two-instance composite through both cells")

    # link: CASE_WIRE's Y 0.445, CASE_BUF's I 0.61 and the top's own 0.5 fF to OUT
    hand = {"link": (0.25 + 0.12 + 0.075) + (0.3 + 0.11 + 0.2) + 0.5, "IN": 1.36197 + 0.32394,
            "OUT": 0.11 + 0.6 + 0.5}
    for net, value in hand.items():
        found = extract.wiring([WIRE_CASE, PAIR_CASE], "CASE_PAIR", net)
        print(f"  {net}: {found:.5f} fF, by hand {value:.5f} fF")
        assert found == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("case", ["leaf_missing", "leaf_twice", "ports", "resistor"])
def test_composite_wiring_refused(tmp_path, case):
    print(f"\ncompare: composite wiring with a fault: {case.replace('_', ' ')}")
    netlists = [WIRE_CASE, PAIR_CASE]
    words = {"leaf_missing": "no netlist defines CASE_WIRE", "leaf_twice": "again", "ports": "gives 3 nodes",
             "resistor": "resistor R0"}[case]
    if case == "leaf_missing":
        netlists = [PAIR_CASE]
    elif case == "leaf_twice":
        netlists = [WIRE_CASE, WIRE_CASE, PAIR_CASE]
    else:
        old, new = {"ports": ("x0 IN link VDD VSS", "x0 IN link VSS"),
                    "resistor": ("Ctop link OUT 0.5f", "R0 link link_1 12.5\nCtop link_1 OUT 0.5f")}[case]
        path = tmp_path / PAIR_CASE.name
        path.write_text(PAIR_CASE.read_text().replace(old, new))
        netlists = [WIRE_CASE, path]
    with pytest.raises(extract.ExtractError) as caught:
        extract.wiring(netlists, "CASE_PAIR", "link")
    print(f"  refused: {caught.value}")
    assert words in str(caught.value)


@pytest.mark.parametrize("case", ["missing", "same_name"])
def test_bare_target_refused(tmp_path, case):
    print(f"\ncompare: a target without wiring from netlists that {'are missing' if case == 'missing' else 'share a name'}")
    if case == "missing":
        netlists = (str(WIRE_CASE), str(tmp_path / "absent.spice"))
    else:
        (tmp_path / "other").mkdir()
        netlists = (str(WIRE_CASE), str(case_copy(tmp_path / "other", "Cw0", "Cw0")))
    target = scoring.Target("CASE_WIRE", netlists, ("A",), ("Y",), (("Y", "A"),))
    with pytest.raises((compare.CompareError, extract.ExtractError)) as caught:
        compare.bare_target(target, tmp_path / "bare")
    print(f"  refused: {caught.value}")
    assert {"missing": "netlist not found", "same_name": "two netlists named wiring_case.spice"}[case] \
        in str(caught.value)


def test_carry_node_named_by_the_family(tmp_path):
    print("\ncompare: the carry nodes of FA_X1 and its composite, and a family that names none")
    assert compare.carry_node(cells.cell("FA_X1"), False) == "co_b"
    assert compare.carry_node(cells.cell("FA_X1"), True) == "abc_b"
    with pytest.raises(compare.CompareError) as caught:
        compare.carry_node(case_cell(tmp_path, []), True)
    print(f"  refused: {caught.value}")
    assert "COMPOSITE_CARRY_NODE" in str(caught.value)


def ripple_figures(ripple_ps, bare_ps):
    """Figures of an adder row, the terms made up so the paths add up."""
    figures = {"carry_node": "co_b", "wiring_fF": {"CI": 2.64489, "co_b": 3.19112, "CO": 0.64841}}
    for suffix, scale in (("", 1.0), ("_slow", 1.6)):
        for kind, total in (("ripple", ripple_ps), ("ripple_bare", bare_ps)):
            stage = (total * scale - 500.0) / 14
            figures[f"{kind}{suffix}_ps"] = total * scale
            figures[f"{kind}{suffix}_terms"] = (220.0, stage, 280.0, "rise")
        figures[f"carry_bare{suffix}_ps"] = (bare_ps * scale - 500.0) / 14
        figures[f"wiring{suffix}_ps"] = (ripple_ps - bare_ps) * scale
    return figures


def test_wiring_rows():
    print("\ncompare: the rows of the ripple path without wiring and of the wiring")
    rows = compare.wiring_rows("FA_X1", ripple_figures(2485.7, 2200.0))
    print("\n".join(f"  {row}" for row in rows))

    # 285.7 ps over 2200.0 ps is 13.0 %, the same share at the slow corner
    assert len(rows) == 3
    assert "| FA_X1, ripple path without wiring | | | 121.4 (CI to CO); ripple path of 16 bits 2200.0 = 220.0 + " \
           "14 x 121.4 + 280.0 (carry rise); wiring cost 285.7 ps, 13.0 % |" in rows[0]
    assert "without wiring at slow_1p08V_125C" in rows[1] and "wiring cost 457.1 ps, 13.0 %" in rows[1]
    assert rows[2] == "| FA_X1, wiring on CI, carry node (co_b), CO (fF) | | | | | CI 2.64, co_b 3.19, CO 0.65 | |"


def test_wiring_rows_refuse_missing_figures():
    print("\ncompare: the wiring rows of an adder whose path without wiring at the slow corner is missing")
    figures = ripple_figures(2485.7, 2200.0)
    del figures["ripple_bare_slow_ps"]
    with pytest.raises(compare.CompareError) as caught:
        compare.wiring_rows("FA_X1", figures)
    print(f"  refused: {caught.value}")
    assert "ripple_bare_slow_ps" in str(caught.value)
