# Scoring-point bench

import statistics
from dataclasses import dataclass
from pathlib import Path

from vumaj import logic, sequential, sim
from vumaj.extract import ExtractError, ports

DRIVER = "sg13g2_inv_1"
LOAD_COUNT = 4

# The driver's input ramp, 20 to 80 % in ns, and the time each edge is given to settle
DRIVER_SLEW_NS = 0.0966
HALF_NS = 2.0
START_NS = 0.1
STEPS = 2000
SETTLED = 0.02


class ScoringError(Exception):
    pass


@dataclass(frozen=True)
class Target:
    """A subcircuit to score: a cell's extracted or schematic netlist, or a composite of kit cells."""
    name: str
    netlists: tuple
    inputs: tuple
    outputs: tuple
    functions: tuple          # ((output, function), ...)
    state: tuple = ()         # ((key, value), ...) of a state-holding cell's STATE

    @property
    def function(self):
        return dict(self.functions)

    @property
    def spec(self):
        if not self.state:
            return None
        try:
            return sequential.spec_of(self.name, self.inputs, self.outputs, dict(self.state))
        except sequential.StateError as error:
            raise ScoringError(str(error)) from None


@dataclass(frozen=True)
class Transition:
    pin: str
    state: tuple               # ((input, level), ...) of the other inputs
    sensitised: tuple          # ((output, sense), ...)

    @property
    def name(self):
        return self.pin + "".join(f"_{name}{level}" for name, level in self.state)


def transitions(target):
    """Each input in each state of the others that moves at least one output."""
    found = []
    for pin in target.inputs:
        others = [name for name in target.inputs if name != pin]
        for state in logic.vectors(others):
            moved = []
            for output in target.outputs:
                low = logic.evaluate(target.function[output], {**state, pin: 0})
                high = logic.evaluate(target.function[output], {**state, pin: 1})
                if low != high:
                    moved.append((output, "positive" if high else "negative"))
            if moved:
                found.append(Transition(pin, tuple(state.items()), tuple(moved)))
    return found


def inverter_line(name, order, a, y, supply):
    """An instance of the kit inverter, its ports in the order its netlist gives."""
    nets = {"A": a, "Y": y, "VDD": supply, "VSS": "vss"}
    return f"{name} {' '.join(nets[port] for port in order)} {DRIVER}"


def subcircuit_ports(target):
    """Port order of the target's subcircuit, from whichever of its netlists defines it."""
    for netlist in target.netlists:
        if not Path(netlist).is_file():
            raise ScoringError(f"{netlist}: netlist not found")
        try:
            return ports(netlist, target.name)
        except ExtractError:
            continue
    raise ScoringError(f"{target.name}: no .subckt of that name in {', '.join(map(str, target.netlists))}")


def deck(target, transition, corner, driver_netlist, half_ns=HALF_NS, driven=True, slew_ns=DRIVER_SLEW_NS):
    """The pin driven by a kit inverter from a ramp, rising then falling; every output into four inverters.

    With driven false the ramp drives the pin itself, for comparing the driver's share of the delay.
    """
    vdd = corner.vdd
    order = subcircuit_ports(target)
    driver_order = ports(driver_netlist, DRIVER)
    if sorted(driver_order) != ["A", "VDD", "VSS", "Y"]:
        raise ScoringError(f"{driver_netlist}: {DRIVER} has ports {driver_order}, not A Y VDD VSS")
    ramp = slew_ns / 0.6
    t1 = START_NS + half_ns
    end = t1 + half_ns
    step = end / STEPS

    def inverter(name, a, y, supply):
        return inverter_line(name, driver_order, a, y, supply)

    lines = [f"* {target.name} at the scoring point, {transition.name}, {corner.name}"]
    lines += sim.header(corner, [driver_netlist, *target.netlists])
    lines += [f".param vdd={vdd:g}", "vdd vdd 0 {vdd}", "vloads vloads 0 {vdd}", "vss vss 0 0"]

    # Drivers: the switching pin's input falls then rises, so the pin rises then falls
    nets = {"VDD": "vdd", "VSS": "vss"}
    low, high = (vdd, 0) if driven else (0, vdd)
    for name in target.inputs:
        nets[name] = f"pin_{name.lower()}"
        source = f"src_{name.lower()}"
        if name == transition.pin:
            lines.append(f"vsrc_{name.lower()} {source} 0 pwl(0 {low:g} {START_NS}n {low:g} "
                         f"{START_NS + ramp:.6g}n {high:g} {t1:.6g}n {high:g} {t1 + ramp:.6g}n {low:g})")
        else:
            level = dict(transition.state)[name]
            lines.append(f"vsrc_{name.lower()} {source} 0 {vdd * (1 - level if driven else level):g}")
        if driven:
            lines.append(inverter(f"xdrive_{name.lower()}", source, f"drive_{name.lower()}", "vdd"))
            lines.append(f"vsense_{name.lower()} drive_{name.lower()} {nets[name]} 0")
        else:
            lines.append(f"vsense_{name.lower()} {source} {nets[name]} 0")

    # Cell and its loads
    for name in target.outputs:
        nets[name] = f"out_{name.lower()}"
        for index in range(LOAD_COUNT):
            lines.append(inverter(f"xload_{name.lower()}{index}", nets[name], f"sink_{name.lower()}{index}",
                                  "vloads"))
    missing = [port for port in order if port not in nets]
    if missing:
        raise ScoringError(f"{target.name}: ports {', '.join(missing)} are neither inputs, outputs nor supplies")
    lines.append(f"xdut {' '.join(nets[port] for port in order)} {target.name}")

    # Measures of both edges
    source = f"src_{transition.pin.lower()}"
    sense = f"vsense_{transition.pin.lower()}"
    mid = vdd / 2
    lines += [".control", f"tran {step:.6g}n {end:.6g}n 0 {step:.6g}n"]
    printed = []
    edges = ((0, t1, "fall", "rise"), (t1, end, "rise", "fall")) if driven else \
        ((0, t1, "rise", "rise"), (t1, end, "fall", "fall"))
    for tag, (start, stop, source_edge, pin_edge) in enumerate(edges):
        for output, sense_of in transition.sensitised:
            edge = pin_edge if sense_of == "positive" else ("fall" if pin_edge == "rise" else "rise")
            name = f"d{tag}_{output.lower()}"
            lines.append(f"meas tran {name} trig v({source}) val={mid:g} td={start:.6g}n {source_edge}=1 "
                         f"targ v({nets[output]}) val={mid:g} td={start:.6g}n {edge}=1")
            lines.append(f"meas tran v{tag}_{output.lower()} find v({nets[output]}) at={stop - step:.6g}n")
            printed += [name, f"v{tag}_{output.lower()}"]
        lines += [f"meas tran q{tag} integ i(vdd) from={start:.6g}n to={stop:.6g}n",
                  f"meas tran c{tag} integ i({sense}) from={start:.6g}n to={stop:.6g}n",
                  f"meas tran l{tag} find i(vdd) at={stop - step:.6g}n"]
        printed += [f"q{tag}", f"c{tag}", f"l{tag}"]
    lines.append("echo score " + " ".join(f"$&{name}" for name in printed))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", printed


def run_transition(arguments):
    target, transition, corner, driver_netlist, folder, driven, slew_ns = arguments
    text, printed = deck(target, transition, corner, driver_netlist, driven=driven, slew_ns=slew_ns)
    lines = sim.run(text, folder)
    path = Path(folder) / "deck.sp"
    values = dict(zip(printed, sim.one_row(lines, "score", len(printed), path)))
    vdd = corner.vdd
    arcs, energies, charges = [], [], []
    for tag, pin_edge in ((0, "rise"), (1, "fall")):
        for output, sense_of in transition.sensitised:
            edge = pin_edge if sense_of == "positive" else ("fall" if pin_edge == "rise" else "rise")
            final = vdd if edge == "rise" else 0.0
            level = values[f"v{tag}_{output.lower()}"]
            if abs(level - final) > SETTLED * vdd:
                raise ScoringError(f"{path}: {output} ends at {level:.3f} V, not {final:g} V, after {transition.pin} "
                                   f"{pin_edge}s")
            delay = values[f"d{tag}_{output.lower()}"]
            if delay <= 0:
                raise ScoringError(f"{path}: delay {delay:g} s to {output} is not positive")
            arcs.append({"pin": transition.pin, "output": output, "state": dict(transition.state),
                         "pin_edge": pin_edge, "output_edge": edge, "delay_ps": delay * 1e12})
        supplied = -values[f"q{tag}"] * vdd
        static = -values[f"l{tag}"] * vdd * HALF_NS * 1e-9
        energies.append({"pin": transition.pin, "state": dict(transition.state), "pin_edge": pin_edge,
                         "energy_fJ": (supplied - static) * 1e15})
        charge = values[f"c{tag}"] if pin_edge == "rise" else -values[f"c{tag}"]
        if charge <= 0:
            raise ScoringError(f"{path}: {transition.pin} drew {charge:g} C on its {pin_edge} edge")
        charges.append(charge / vdd * 1e15)
    return {"arcs": arcs, "energies": energies, "pin": transition.pin, "capacitance_fF": charges,
            "deck": str(path)}


def score(target, corner, driver_netlist, folder, workers=None, driven=True, slew_ns=DRIVER_SLEW_NS):
    """Slowest arc, mean switching energy and each pin's capacitance at the scoring point."""
    if target.state:
        return held_score(target, corner, driver_netlist, folder, workers)
    jobs = [(target, transition, corner, driver_netlist, Path(folder) / transition.name, driven, slew_ns)
            for transition in transitions(target)]
    if not jobs:
        raise ScoringError(f"{target.name}: no input moves an output")
    results = sim.run_all(run_transition, jobs, workers)
    arcs = [arc for result in results for arc in result["arcs"]]
    energies = [entry for result in results for entry in result["energies"]]
    capacitance = {}
    for result in results:
        capacitance.setdefault(result["pin"], []).extend(result["capacitance_fF"])
    slowest = max(arcs, key=lambda arc: arc["delay_ps"])
    return {
        "target": target.name,
        "corner": corner.name,
        "delay_ps": slowest["delay_ps"],
        "slowest": slowest,
        "energy_fJ": statistics.fmean(entry["energy_fJ"] for entry in energies),
        "capacitance_fF": {pin: statistics.fmean(values) for pin, values in capacitance.items()},
        "arcs": arcs,
        "energies": energies,
    }


# State-holding cells: each edge that moves the output, after the vectors that set its held state up
SETUP_NS = 2.0


def held_deck(target, state, arc, corner, driver_netlist):
    """One edge of a state-holding cell through the kit inverter drivers, after its setting vectors."""
    vdd = corner.vdd
    order = subcircuit_ports(target)
    driver_order = ports(driver_netlist, DRIVER)
    levels = dict(arc.levels)
    vectors = sequential.setting_sequence(state, levels, arc.held) + [dict(levels, **{arc.pin: 1 - levels[arc.pin]})]
    fast = 0.0186 / 0.6
    ramp = DRIVER_SLEW_NS / 0.6
    starts = [START_NS + SETUP_NS * index for index in range(1, len(vectors))]
    measured = starts[-1]
    end = measured + HALF_NS
    step = end / (STEPS * len(vectors) / 2)

    lines = [f"* {target.name} at the scoring point, {arc.name}, {corner.name}"]
    lines += sim.header(corner, [driver_netlist, *target.netlists])
    lines += [f".param vdd={vdd:g}", "vdd vdd 0 {vdd}", "vloads vloads 0 {vdd}", "vss vss 0 0"]
    nets = {"VDD": "vdd", "VSS": "vss"}
    for name in target.inputs:
        nets[name] = f"pin_{name.lower()}"

        # Drive the inverter's input with the complement of each vector
        points = [f"0 {vdd * (1 - vectors[0][name]):g}"]
        for index in range(1, len(vectors)):
            if vectors[index][name] != vectors[index - 1][name]:
                edge = ramp if index == len(vectors) - 1 else fast
                points += [f"{starts[index - 1]:.6g}n {vdd * (1 - vectors[index - 1][name]):g}",
                           f"{starts[index - 1] + edge:.6g}n {vdd * (1 - vectors[index][name]):g}"]
        lines.append(f"vsrc_{name.lower()} src_{name.lower()} 0 pwl({' '.join(points)})")
        lines.append(inverter_line(f"xdrive_{name.lower()}", driver_order, f"src_{name.lower()}",
                                   f"drive_{name.lower()}", "vdd"))
        lines.append(f"vsense_{name.lower()} drive_{name.lower()} {nets[name]} 0")
    for name in target.outputs:
        nets[name] = f"out_{name.lower()}"
        for index in range(LOAD_COUNT):
            lines.append(inverter_line(f"xload_{name.lower()}{index}", driver_order, nets[name],
                                       f"sink_{name.lower()}{index}", "vloads"))
    missing = [port for port in order if port not in nets]
    if missing:
        raise ScoringError(f"{target.name}: ports {', '.join(missing)} are neither inputs, outputs nor supplies")
    lines.append(f"xdut {' '.join(nets[port] for port in order)} {target.name}")

    source = f"src_{arc.pin.lower()}"
    source_edge = "fall" if arc.pin_edge == "rise" else "rise"
    out = nets[state.output]
    mid = vdd / 2
    lines += [".control", f"tran {step:.6g}n {end:.6g}n 0 {step:.6g}n",
              f"meas tran delay trig v({source}) val={mid:g} td={measured:.6g}n {source_edge}=1 "
              f"targ v({out}) val={mid:g} td={measured:.6g}n {arc.output_edge}=1",
              f"meas tran before find v({out}) at={measured - step:.6g}n",
              f"meas tran settled find v({out}) at={end - step:.6g}n",
              f"meas tran supplied integ i(vdd) from={measured:.6g}n to={end:.6g}n",
              f"meas tran pulled integ i(vsense_{arc.pin.lower()}) from={measured:.6g}n to={end:.6g}n",
              f"meas tran static find i(vdd) at={end - step:.6g}n",
              "echo score $&delay $&before $&settled $&supplied $&pulled $&static", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_held(arguments):
    target, state, arc, corner, driver_netlist, folder = arguments
    lines = sim.run(held_deck(target, state, arc, corner, driver_netlist), folder)
    path = Path(folder) / "deck.sp"
    delay, before, settled, supplied, pulled, static = sim.one_row(lines, "score", 6, path)
    vdd = corner.vdd
    final = vdd if arc.output_edge == "rise" else 0.0
    if abs(before - vdd * arc.held) > SETTLED * vdd or abs(settled - final) > SETTLED * vdd:
        raise ScoringError(f"{path}: {state.output} is at {before:.3f} V before the edge and {settled:.3f} V after, "
                           f"not {vdd * arc.held:g} V and {final:g} V")
    if delay <= 0:
        raise ScoringError(f"{path}: delay {delay:g} s is not positive")
    charge = pulled if arc.pin_edge == "rise" else -pulled
    if charge <= 0:
        raise ScoringError(f"{path}: {arc.pin} drew {charge:g} C on its {arc.pin_edge} edge")
    return {"arc": {"pin": arc.pin, "output": state.output,
                    "state": {name: level for name, level in arc.levels if name != arc.pin} | {state.output: arc.held},
                    "pin_edge": arc.pin_edge, "output_edge": arc.output_edge, "delay_ps": delay * 1e12},
            "energy_fJ": (-supplied * vdd - (-static * vdd * HALF_NS * 1e-9)) * 1e15,
            "capacitance_fF": charge / vdd * 1e15, "deck": str(path)}


def held_score(target, corner, driver_netlist, folder, workers=None):
    """The data arcs (each with the other data inputs already at the new level) score; reset arcs are reported."""
    state = target.spec
    found = sequential.arcs(state)
    jobs = [(target, state, arc, corner, driver_netlist, Path(folder) / arc.name) for arc in found]
    results = sim.run_all(run_held, jobs, workers)
    data = [result for result in results if result["arc"]["pin"] != state.reset]
    resets = [result["arc"] for result in results if result["arc"]["pin"] == state.reset]
    if not data:
        raise ScoringError(f"{target.name}: no data input moves {state.output}")
    capacitance = {}
    for result in results:
        capacitance.setdefault(result["arc"]["pin"], []).append(result["capacitance_fF"])
    slowest = max((result["arc"] for result in data), key=lambda arc: arc["delay_ps"])
    return {
        "target": target.name,
        "corner": corner.name,
        "delay_ps": slowest["delay_ps"],
        "slowest": slowest,
        "energy_fJ": statistics.fmean(result["energy_fJ"] for result in data),
        "capacitance_fF": {pin: statistics.fmean(values) for pin, values in capacitance.items()},
        "arcs": [result["arc"] for result in data],
        "reset_arcs": resets,
        "energies": [{"pin": result["arc"]["pin"], "state": result["arc"]["state"],
                      "pin_edge": result["arc"]["pin_edge"], "energy_fJ": result["energy_fJ"]} for result in data],
    }


def leakage(target, corner, folder):
    """Static power drawn from VDD in every input state, and their mean, in pW."""
    vdd = corner.vdd
    order = subcircuit_ports(target)
    nets = {"VDD": "vdd", "VSS": "vss"}
    nets.update({name: f"pin_{name.lower()}" for name in target.inputs})
    nets.update({name: f"out_{name.lower()}" for name in target.outputs})
    missing = [port for port in order if port not in nets]
    if missing:
        raise ScoringError(f"{target.name}: ports {', '.join(missing)} are neither inputs, outputs nor supplies")
    # A state-holding cell has its output held at each level by a source
    spec = target.spec
    if spec:
        states = [(levels, held) for levels, held in sequential.stable_states(spec)]
    else:
        states = [(levels, None) for levels in logic.vectors(list(target.inputs))]
    lines = [f"* {target.name} leakage, {corner.name}"]
    lines += sim.header(corner, list(target.netlists))
    levels = " ".join(f"level_{name.lower()}=0" for name in target.inputs)
    lines += [f".param vdd={vdd:g} {levels} level_held=0", "vdd vdd 0 {vdd}", "vss vss 0 0"]
    lines += [f"v{name.lower()} pin_{name.lower()} 0 {{level_{name.lower()}*vdd}}" for name in target.inputs]
    if spec:
        lines.append(f"vhold {nets[spec.output]} 0 {{level_held*vdd}}")
    lines += [f"xdut {' '.join(nets[port] for port in order)} {target.name}", ".control"]
    for index, (state, held) in enumerate(states):
        lines += [f"alterparam level_{name.lower()}={level}" for name, level in state.items()]
        if held is not None:
            lines.append(f"alterparam level_held={held}")
        holding = ["let holding = vhold#branch"] if spec else ["let holding = 0"]
        lines += ["reset", "op", "let supply = vdd#branch", *holding, f"echo leakage {index} $&supply $&holding"]
    lines += [".endc", ".end"]
    output = sim.run("\n".join(lines) + "\n", folder)
    path = Path(folder) / "deck.sp"
    rows = sim.numbers(output, "leakage", 3, path)
    if [int(row[0]) for row in rows] != list(range(len(states))):
        raise ScoringError(f"{path}: printed {len(rows)} of {len(states)} leakage states")
    powers = []
    for row, (state, held) in zip(rows, states):
        try:
            powers.append(sequential.held_power(vdd, row[1], row[2], held or 0))
        except sequential.StateError as error:
            raise ScoringError(f"{path}: {error} in {state}") from None
    return {"states": [dict(state, power_pW=power) for (state, _), power in zip(states, powers)],
            "mean_pW": statistics.fmean(powers)}


def kit_liberty():
    return sim.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def kit_target(name, netlist):
    """A kit cell, with its pins and functions read from the kit's typical Liberty."""
    from vumaj import liberty

    path = kit_liberty()
    for group in liberty.parse(path.read_text(), path)[0][3]:
        if group[0] == "cell" and group[1] == name:
            pins = [entry for entry in group[3] if entry[0] == "pin"]
            inputs = tuple(pin[1] for pin in pins if pin[2].get("direction") == "input")
            outputs = tuple(pin[1] for pin in pins if pin[2].get("direction") == "output")
            functions = tuple((pin[1], pin[2]["function"].strip("()") if pin[2]["function"].startswith("(")
                               and pin[2]["function"].endswith(")") else pin[2]["function"])
                              for pin in pins if pin[2].get("direction") == "output")
            return Target(name, (str(netlist),), inputs, outputs, functions)
    raise ScoringError(f"{path}: no cell {name} in the kit")


def library_target(cell, netlist):
    family = cell.family
    state = getattr(family, "STATE", None) or {}
    return Target(cell.name, (str(netlist),), tuple(family.INPUTS), tuple(family.OUTPUTS),
                  tuple((output, family.FUNCTIONS[output]) for output in family.OUTPUTS if output in family.FUNCTIONS),
                  tuple(state.items()))


def main(argv=None):
    import argparse
    import sys

    from vumaj import cells, extract

    parser = argparse.ArgumentParser(description="Score cells at the scoring point on their extracted netlists.")
    parser.add_argument("cells", nargs="+", help="library cells or kit cells (sg13g2_...)")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    args = parser.parse_args(argv)
    try:
        corner = sim.corner(args.corner)
        netlists = extract.extract(sorted({DRIVER, *args.cells}))
        print("| Cell | Slowest arc (ps) | Energy (fJ) | Input capacitance (fF) |")
        print("|---|---|---|---|")
        for name in args.cells:
            if name.startswith("sg13g2_"):
                target = kit_target(name, netlists[name])
            else:
                target = library_target(cells.cell(name), netlists[name])
            result = score(target, corner, netlists[DRIVER], Path("build") / "scoring" / corner.name / name)
            slowest = result["slowest"]
            pins = ", ".join(f"{pin} {value:.2f}" for pin, value in result["capacitance_fF"].items())
            print(f"| {name} | {result['delay_ps']:.1f} ({slowest['pin']} {slowest['pin_edge']} to "
                  f"{slowest['output']} {slowest['output_edge']}) | {result['energy_fJ']:.2f} | {pins} |")
    except (ScoringError, sim.SimError, extract.ExtractError, cells.CellError, logic.LogicError) as error:
        print(f"scoring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
