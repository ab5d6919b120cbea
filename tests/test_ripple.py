"""Ripple-path score tests."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from vumaj import cells, compare, extract, ripple, scoring, sim

from plain import run as run_plain
from plain import run_text

ADDER = (("S", "A ^ B ^ CI"), ("CO", "(A & B) | (A & CI) | (B & CI)"))
TYPICAL = "typ_1p20V_25C"
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
BITS = 16


@pytest.fixture(scope="module")
def netlists():
    print("\nripple: signoff extract of FA_X1 and sg13g2_inv_1")
    found = extract.extract(["FA_X1", "sg13g2_inv_1"])
    assert extract.ports(found["FA_X1"], "FA_X1") == ["A", "B", "CI", "S", "CO", "VDD", "VSS"]
    assert extract.ports(found["sg13g2_inv_1"], "sg13g2_inv_1") == ["Y", "A", "VDD", "VSS"]
    return found


@pytest.fixture(scope="module")
def targets(netlists, tmp_path_factory):
    """FA_X1 and its kit composite, as the comparison builds them."""
    composite, _ = compare.composite(cells.cell("FA_X1"), tmp_path_factory.mktemp("composite"))
    return {"FA_X1": scoring.Target("FA_X1", (str(netlists["FA_X1"]),), ("A", "B", "CI"), ("S", "CO"), ADDER),
            "composite": composite}


@pytest.fixture(scope="module")
def scores(targets, netlists, tmp_path_factory):
    found = {}
    for corner in CORNERS:
        for key, target in targets.items():
            found[key, corner] = ripple.score(target, sim.corner(corner), netlists["sg13g2_inv_1"],
                                              tmp_path_factory.mktemp(f"ripple_{key}_{corner}"))
            result = found[key, corner]
            print(f"  {target.name} at {corner}: {result['first_carry_ps']:.1f} + 14 x {result['carry_ps']:.1f} + "
                  f"{result['sum_ps']:.1f} = {result['delay_ps']:.1f} ps with the carry {result['carry_edge']}, "
                  f"picked {result['picked']}")
    return found


def test_carry_stage_against_plain_deck(scores, tmp_path):
    print("\nripple: FA_X1's middle carry stage against a plain deck written apart")
    result = scores["FA_X1", TYPICAL]
    stage = next(entry for entry in result["chain"] if entry["name"] == "carry_A1_B0")["delays_ps"][0]

    # Run the plain deck with the kit and the extracted netlists filled in
    plain = run_plain("ripple_fa_plain.sp", tmp_path / "plain", "plain_stage", 1)[0] * 1e12
    print(f"  ripple bench {stage:.2f} ps, plain deck {plain:.2f} ps; ripple path {result['delay_ps']:.1f} ps")
    assert abs(stage - plain) <= 0.01 * plain
    assert result["delay_ps"] == pytest.approx(result["first_carry_ps"] + 14 * result["carry_ps"] + result["sum_ps"])


# Carry stage without wiring

def bare_copies(netlists, folder):
    """Copies of the netlists with every line that starts with C dropped, written apart from vumaj/extract.py."""
    folder.mkdir(parents=True)
    for netlist in netlists:
        rows = Path(netlist).read_text().split("\n")
        (folder / Path(netlist).name).write_text("\n".join(row for row in rows if row[:1] not in ("C", "c")))
    return folder


@pytest.mark.parametrize("key, deck", [("FA_X1", "ripple_fa_bare_plain.sp"), ("composite", "ripple_kit_bare_plain.sp")])
def test_bare_carry_stage_against_plain_deck(targets, netlists, tmp_path, key, deck):
    target = targets[key]
    print(f"\nripple: {target.name}'s middle carry stage without wiring against a plain deck written apart")
    corner = sim.corner(TYPICAL)
    bare = compare.bare_target(target, tmp_path / "bare")

    # Run the comparison's carry deck, both edges, as extracted and without wiring
    job = next(job for job in ripple.chain_jobs(bare) if job[1] == "carry_A1_B0")
    stages = {}
    for name, scored in (("extracted", target), ("bare", bare)):
        stages[name] = ripple.run_chain((scored, corner, netlists["sg13g2_inv_1"], tmp_path / name, job[2],
                                         job[3]))["delays_ps"]

    # Run the plain deck on its own copies without capacitors
    folder = bare_copies(target.netlists, tmp_path / "plain_bare")
    text = (Path(__file__).parent / "cases" / deck).read_text().replace("BARE", str(folder))
    plain = [value * 1e12 for value in run_text(text, tmp_path / "plain", "plain_stage", 2)]
    for index, edge in enumerate(("rise", "fall")):
        print(f"  carry {edge}: extracted {stages['extracted'][index]:.2f} ps, without wiring "
              f"{stages['bare'][index]:.2f} ps, plain deck {plain[index]:.2f} ps")
        assert abs(stages["bare"][index] - plain[index]) <= 0.01 * plain[index]
        assert stages["bare"][index] < 0.99 * stages["extracted"][index]


# Sixteen instances in one deck

def levels(name, prefix):
    """The input levels that a chain deck's name gives, such as carry_A1_B0."""
    fields = name.removeprefix(prefix).split("_")
    return {field[:-1]: int(field[-1]) for field in fields if field}


def sixteen_deck(target, picked, pin_edge, corner):
    """Sixteen instances chained CO to CI in the states that the score picked, written apart from vumaj/ripple.py.

    Bit 0's switching input is driven through a kit inverter from a 96.6 ps ramp, bits 1 to 14 hold the
    picked carry state, bit 15 the picked sum state, and every S and the last CO drive four inverter inputs
    from their own supply.
    """
    netlists = [Path(path) for path in target.netlists]
    defined = [re.search(rf"^\.subckt {target.name} (.*)$", path.read_text(), re.M | re.I) for path in netlists]
    order = next(match.group(1).split() for match in defined if match)
    assert sorted(order) == ["A", "B", "CI", "CO", "S", "VDD", "VSS"], f"{target.name} ports {order}"
    pin = picked["first"].split("_")[1]
    first = levels(picked["first"], f"first_{pin}")
    carry, last = levels(picked["carry"], "carry"), levels(picked["sum"], "sum")
    assert sorted([pin, *first]) == ["A", "B", "CI"] and sorted(carry) == sorted(last) == ["A", "B"], picked

    # The driver's input moves against the pin
    vdd = corner.vdd
    source = f"{vdd:g} 0.1n {vdd:g} 0.261n 0" if pin_edge == "rise" else f"0 0.1n 0 0.261n {vdd:g}"
    lines = [f"* {target.name}: sixteen-bit ripple chain, bit 0's {pin} {pin_edge}s, {corner.name}",
             f".lib 'KIT/libs.tech/ngspice/models/cornerMOSlv.lib' {corner.section}",
             ".include 'EXTRACTED/sg13g2_inv_1.spice'"]
    lines += [f".include '{path}'" for path in netlists]
    lines += [f".option temp={corner.temp:g}", f"vdd vdd 0 {vdd:g}", f"vdl vdl 0 {vdd:g}", "vss vss 0 0",
              f"vone one 0 {vdd:g}", "vzero zero 0 0", f"vin in 0 pwl(0 {source})",
              "xdrv driven in vdd vss sg13g2_inv_1"]
    for bit in range(BITS):
        state = first if bit == 0 else (last if bit == BITS - 1 else carry)
        nets = {name: "one" if level else "zero" for name, level in state.items()}
        if bit == 0:
            nets[pin] = "driven"
        else:
            nets["CI"] = f"co{bit - 1}"
        nets.update({"S": f"s{bit}", "CO": f"co{bit}", "VDD": "vdd", "VSS": "vss"})
        lines.append(f"x{bit} {' '.join(nets[port] for port in order)} {target.name}")
        loaded = [f"s{bit}"] + ([f"co{bit}"] if bit == BITS - 1 else [])
        lines += [f"xl_{net}_{index} sink_{net}_{index} {net} vdl vss sg13g2_inv_1" for net in loaded for index in range(4)]
    trigger = "fall" if pin_edge == "rise" else "rise"
    lines += [".control", "set num_threads=1", "tran 2p 6n",
              f"meas tran path trig v(in) val={vdd / 2:g} {trigger}=1 targ v(s{BITS - 1}) val={vdd / 2:g} cross=1",
              "meas tran carry find v(co0) at=5.99n", f"meas tran sum find v(s{BITS - 1}) at=5.99n",
              "echo sixteen $&path $&carry $&sum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("key", ["FA_X1", "composite"])
def test_score_against_sixteen_instances(scores, targets, tmp_path, key, corner):
    target = targets[key]
    result = scores[key, corner]
    vdd = sim.corner(corner).vdd
    print(f"\nripple: the score of {target.name} against one deck of sixteen chained instances in its picked "
          f"states at {corner}")

    # Run both edges of bit 0's switching input, each in its own deck
    def run(pin_edge):
        return run_text(sixteen_deck(target, result["picked"], pin_edge, sim.corner(corner)), tmp_path / pin_edge,
                        "sixteen", 3)

    with ThreadPoolExecutor(2) as pool:
        runs = dict(zip(("rise", "fall"), pool.map(run, ("rise", "fall"))))

    # Name each deck by the edge of the rippling carry
    delays = {}
    for pin_edge, (delay, carry, total) in runs.items():
        assert min(carry, vdd - carry) < 0.05 and min(total, vdd - total) < 0.05, f"{pin_edge}: not settled"
        delays["rise" if carry > vdd / 2 else "fall"] = delay * 1e12
    assert sorted(delays) == ["fall", "rise"], f"both decks left the carry {list(delays)}"
    score = result["delay_ps"]
    deck = delays[result["carry_edge"]]
    other = delays["fall" if result["carry_edge"] == "rise" else "rise"]
    print(f"  sixteen instances: {deck:.1f} ps with the carry {result['carry_edge']}, {other:.1f} ps the other way; "
          f"score {score:.1f} ps ({(score - deck) / deck * 100:+.1f} %)")
    assert abs(score - deck) <= 0.03 * deck
    assert other <= 1.03 * score


# Pickers, with the chain decks stubbed

def stubbed(monkeypatch, values):
    """Make every chain deck return the delays that values gives for its name (default 100 ps a edge)."""
    monkeypatch.setattr(ripple, "run_chain", lambda work: {"deck": "", "delays_ps": values.get(
        Path(work[3]).name, [100.0, 100.0])})
    monkeypatch.setattr(scoring, "score", lambda *args, **kwargs: {"delay_ps": 1.0, "arcs": [], "energy_fJ": 1.0})


def adder():
    return scoring.Target("CASE", ("case.spice",), ("A", "B", "CI"), ("S", "CO"), ADDER)


def term_names(kind):
    return [name for term, name, *_ in ripple.chain_jobs(adder()) if term == kind]


@pytest.mark.parametrize("kind", ["first", "carry", "sum"])
@pytest.mark.parametrize("place", ["first", "last"])
def test_term_takes_its_slowest_deck(monkeypatch, tmp_path, kind, place):
    names = term_names(kind)
    assert len(names) >= 2, f"{kind}: {names}"
    slow = names[0] if place == "first" else names[-1]
    print(f"\nripple: the {kind} term with its slowest deck ({slow}) placed {place} of {len(names)}")

    # Slow only the edge whose carry rises, so the path's edge is known too
    job = next(job for job in ripple.chain_jobs(adder()) if job[1] == slow)
    tag = job[4].index("rise")
    delays = [100.0, 100.0]
    delays[tag] = 130.0
    stubbed(monkeypatch, {slow: delays})
    result = ripple.score(adder(), sim.corner(TYPICAL), Path("inv.spice"), tmp_path)
    print(f"  {kind} term {result[kind + '_carry_ps' if kind == 'first' else kind + '_ps']} ps, picked "
          f"{result['picked'][kind]}, path {result['delay_ps']} ps with the carry {result['carry_edge']}")
    expected = {"first": 100.0, "carry": 100.0, "sum": 100.0, kind: 130.0}
    assert result["picked"][kind] == slow
    assert result["carry_edge"] == "rise"
    assert result["delay_ps"] == pytest.approx(expected["first"] + 14 * expected["carry"] + expected["sum"])


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_path_takes_the_slower_carry_edge(monkeypatch, tmp_path, slower):
    print(f"\nripple: every carry stage slower on the carry {slower}, the first and last terms the other way")
    values = {}
    for term, name, _, _, carries in ripple.chain_jobs(adder()):
        if term == "carry":
            values[name] = [120.0 if edge == slower else 100.0 for edge in carries]
        else:
            values[name] = [100.0 if edge == slower else 150.0 for edge in carries]
    stubbed(monkeypatch, values)
    result = ripple.score(adder(), sim.corner(TYPICAL), Path("inv.spice"), tmp_path)
    print(f"  path {result['delay_ps']} ps with the carry {result['carry_edge']}")

    # 100 + 14 x 120 + 100 = 1880 ps against 150 + 14 x 100 + 150 = 1700 ps
    assert result["carry_edge"] == slower
    assert result["delay_ps"] == pytest.approx(1880.0)
    assert result["slowest_carry_ps"] == pytest.approx(120.0)


def test_missing_term_refused():
    print("\nripple: a path with no sum delay for one carry edge")
    jobs = [job for job in ripple.chain_jobs(adder()) if job[0] != "sum"]
    results = [{"delays_ps": [100.0, 100.0]} for _ in jobs]
    with pytest.raises(scoring.ScoringError) as caught:
        ripple.path(jobs, results)
    print(f"  refused: {caught.value}")
    assert "sum" in str(caught.value)


# Functions that cannot ripple

@pytest.mark.parametrize("carry, words", [("A & B", "never follows"), ("!CI", "falls as CI rises")],
                         ids=["no_propagation", "inverting"])
def test_carry_that_does_not_propagate(carry, words):
    print(f"\nripple: a carry output CO = {carry}")
    target = scoring.Target("CASE", ("case.spice",), ("A", "B", "CI"), ("S", "CO"), (("S", "A ^ B ^ CI"), ("CO", carry)))
    with pytest.raises(scoring.ScoringError) as caught:
        ripple.propagate_states(target, "CI", "CO")
    print(f"  refused: {caught.value}")
    assert words in str(caught.value)


def test_sum_that_ignores_the_carry():
    print("\nripple: a sum output S = A ^ B, which the carry never reaches")
    target = scoring.Target("CASE", ("case.spice",), ("A", "B", "CI"), ("S", "CO"), (("S", "A ^ B"), ADDER[1]))
    with pytest.raises(scoring.ScoringError) as caught:
        ripple.chain_jobs(target)
    print(f"  refused: {caught.value}")
    assert "S never follows CI" in str(caught.value)
