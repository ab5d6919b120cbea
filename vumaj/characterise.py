# Cell characterisation

import argparse
import hashlib
import json
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from vumaj import cells, logic, sequential, sim
from vumaj.extract import ExtractError, ports

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
CHAR_DIR = ROOT / "build" / "char"
RUN_DIR = ROOT / "build" / "char" / "run"

# The kit's own table index: input slew in ns, load in pF
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# Every (row, column) of a table, row by row
POINTS = tuple((row, column) for row in range(len(SLEWS_NS)) for column in range(len(LOADS_PF)))

DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# An output that ends a half window further than this from its rail fails the deck
SETTLED = 0.02

STEPS = 1000
START_NS = 0.02

# Settling time of a half window at no load, in ns; a family with a deeper path states its own SETTLE_NS
SETTLE_NS = 0.4


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Job:
    cell: str
    corner: str
    kind: str                       # "arc" or "leakage"
    pin: str = ""
    output: str = ""
    state: tuple = ()               # ((input, level), ...)
    sense: str = ""                 # "positive" or "negative"
    ports: tuple = ()
    inputs: tuple = ()
    states: tuple = field(default=())   # leakage: every input vector
    sequence: tuple = ()                # state-holding cells: input vectors, the last one measured
    held: int = 0                       # state-holding cells: the output before the measured edge
    settle_ns: float = SETTLE_NS
    switched: tuple = ()                # arc: every output that the edge moves, which share its energy

    @property
    def name(self):
        if self.kind == "leakage":
            return "leakage"
        side = "".join(f"_{name}{level}" for name, level in self.state)
        if self.kind == "held":
            return "leakage_held"
        if self.kind == "sequence":
            return f"{self.pin}_{self.output}{side}_q{self.held}"
        return f"{self.pin}_{self.output}{side}"

    @property
    def folder(self):
        return RUN_DIR / self.cell / self.corner / self.name


def window(slew_ns, load_pf, settle_ns=SETTLE_NS):
    """Ramp and half window of one table point, in ns: ramp, then settling for the load."""
    ramp = slew_ns / (SLEW_HIGH - SLEW_LOW)
    settle = settle_ns + 60.0 * load_pf
    return ramp, ramp + settle


def settle_time(family):
    """The family's settling time at no load, refused unless a positive number of ns."""
    value = getattr(family, "SETTLE_NS", SETTLE_NS)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 10:
        raise CharacteriseError(f"{family.SOURCE}: SETTLE_NS = {value!r} is not a time between 0 and 10 ns")
    return float(value)


def arc_jobs(cell, corner_name, netlist):
    """One job per input, output and sensitising state of the other inputs."""
    family = cell.family
    order = tuple(ports(netlist, cell.name))
    state = sequential.spec(cell)
    if state:
        return held_jobs(cell, corner_name, order, state)
    settle = settle_time(family)
    functions = {output: family.FUNCTIONS[output] for output in family.OUTPUTS}
    jobs = []
    for output in family.OUTPUTS:
        for pin in family.INPUTS:
            for state, sense in logic.sensitising_states(family.FUNCTIONS[output], pin, family.INPUTS):
                moved = tuple(logic.switched(functions, pin, state))
                jobs.append(Job(cell.name, corner_name, "arc", pin, output, tuple(state.items()), sense,
                                order, tuple(family.INPUTS), settle_ns=settle, switched=moved))
    jobs.append(Job(cell.name, corner_name, "leakage", ports=order, inputs=tuple(family.INPUTS),
                    states=tuple(tuple(vector.items()) for vector in logic.vectors(family.INPUTS))))
    return jobs


def held_jobs(cell, corner_name, order, state):
    """A state-holding cell: one job per edge that moves the output from a held state, and one per leakage state."""
    jobs = []
    for arc in sequential.arcs(state):
        levels = dict(arc.levels)
        sequence = sequential.setting_sequence(state, levels, arc.held)
        measured = dict(levels, **{arc.pin: 1 - levels[arc.pin]})
        side = tuple((name, level) for name, level in arc.levels if name != arc.pin)
        sense = "positive" if (arc.pin_edge == arc.output_edge) else "negative"
        jobs.append(Job(cell.name, corner_name, "sequence", arc.pin, state.output, side, sense, order,
                        tuple(state.inputs), sequence=tuple(tuple(vector.items()) for vector in [*sequence, measured]),
                        held=arc.held))
    held = tuple((tuple(levels.items()), output) for levels, output in sequential.stable_states(state))
    jobs.append(Job(cell.name, corner_name, "held", output=state.output, ports=order, inputs=tuple(state.inputs),
                    states=held))
    return jobs


def dut_line(job, nets):
    missing = [port for port in job.ports if port not in nets]
    if missing:
        raise CharacteriseError(f"{job.cell}: netlist ports {', '.join(missing)} have no net in the bench")
    return f"xdut {' '.join(nets[port] for port in job.ports)} {job.cell}"


def static_lines(out, key=""):
    """Control lines that print an operating point's supply current and output level, after the key if any."""
    return ["op", "let current = vdd#branch", f"let held = v({out})", f"echo static {key}$&current $&held"]


def arc_deck(job, corner, netlist, points=POINTS):
    """One arc in one side state: the input rises, then falls, at every table point or at the chosen ones."""
    points = list(points)
    if not points:
        raise CharacteriseError(f"{job.cell} {job.name}: no table point chosen")
    for row, column in points:
        if not (0 <= row < len(SLEWS_NS) and 0 <= column < len(LOADS_PF)):
            raise CharacteriseError(f"{job.cell} {job.name}: no table point {row} {column} in "
                                    f"{len(SLEWS_NS)} x {len(LOADS_PF)}")
    vdd = corner.vdd
    nets = {port: port.lower() for port in job.ports}
    nets.update(VDD="vdd", VSS="vss")
    pin, out = nets[job.pin], nets[job.output]
    first = "rise" if job.sense == "positive" else "fall"
    second = "fall" if first == "rise" else "rise"
    lines = [f"* {job.cell} {job.pin} to {job.output}, {job.name}, {corner.name}"]
    lines += sim.header(corner, [netlist])
    lines += [
        f".param vdd={vdd:g} ramp=0.1n t0={START_NS}n t1=1n cload=1f level=0",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        # The operating points take the DC level, the transient takes the ramps
        f"vin {pin} 0 dc {{level*vdd}} pwl(0 0 {{t0}} 0 {{t0+ramp}} {{vdd}} {{t1}} {{vdd}} {{t1+ramp}} 0)",
    ]
    for name, level in job.state:
        lines.append(f"v{nets[name]} {nets[name]} 0 {vdd * level:g}")
    lines += [dut_line(job, nets), f"cload {out} 0 {{cload}}", ".control"]

    mid, low, high = DELAY_LEVEL * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd

    def edge(tag, input_edge, output_edge, start, end, settled):
        delay = (f"meas tran d{tag} trig v({pin}) val={mid:g} td={start:.6g}n {input_edge}=1 "
                 f"targ v({out}) val={mid:g} td={start:.6g}n {output_edge}=1")
        if output_edge == "rise":
            slew = (f"meas tran s{tag} trig v({out}) val={low:g} td={start:.6g}n rise=1 "
                    f"targ v({out}) val={high:g} td={start:.6g}n rise=1")
        else:
            slew = (f"meas tran s{tag} trig v({out}) val={high:g} td={start:.6g}n fall=1 "
                    f"targ v({out}) val={low:g} td={start:.6g}n fall=1")
        return [
            delay, slew,
            f"meas tran q{tag} integ i(vdd) from={start:.6g}n to={end:.6g}n",
            f"meas tran c{tag} integ i(vin) from={start:.6g}n to={end:.6g}n",
            f"meas tran v{tag} find v({out}) at={settled:.6g}n",
        ]

    # Static supply current and output level of the state that each half window ends in: the input high, then low
    for level in (1, 0):
        lines += [f"alterparam level={level}", "reset", *static_lines(out, f"{level} ")]

    for row, column in points:
        load_pf = LOADS_PF[column]
        ramp, half = window(SLEWS_NS[row], load_pf, job.settle_ns)
        t1 = START_NS + half
        end = t1 + half
        step = end / STEPS
        lines += [
            f"alterparam ramp={ramp:.6g}n", f"alterparam t1={t1:.6g}n", f"alterparam cload={load_pf:.6g}p",
            "reset",
            f"tran {step:.6g}n {end:.6g}n 0 {step:.6g}n",
        ]
        # Read the settled levels one step before each window ends, inside the run
        lines += edge(1, "rise", first, 0, t1, t1 - step)
        lines += edge(2, "fall", second, t1, end, end - step)
        lines.append(f"echo point {row} {column} $&d1 $&s1 $&q1 $&c1 $&v1 $&d2 $&s2 $&q2 $&c2 $&v2")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(job, corner, netlist):
    """Static supply current in every input state."""
    vdd = corner.vdd
    nets = {port: port.lower() for port in job.ports}
    nets.update(VDD="vdd", VSS="vss")
    lines = [f"* {job.cell} leakage, {corner.name}"]
    lines += sim.header(corner, [netlist])
    parameters = " ".join(f"level_{nets[name]}=0" for name in job.inputs)
    lines += [f".param vdd={vdd:g} {parameters}", "vdd vdd 0 {vdd}", "vss vss 0 0"]
    for name in job.inputs:
        lines.append(f"v{nets[name]} {nets[name]} 0 {{level_{nets[name]}*vdd}}")
    lines += [dut_line(job, nets), ".control"]
    for index, state in enumerate(job.states):
        lines += [f"alterparam level_{nets[name]}={level}" for name, level in state]
        lines += ["reset", "op", "let supply = vdd#branch", f"echo leakage {index} $&supply"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_arc(job, corner, netlist):
    deck = arc_deck(job, corner, netlist)
    lines = sim.run(deck, job.folder)
    path = job.folder / "deck.sp"
    rows = sim.numbers(lines, "point", 12, path)
    expected = list(POINTS)
    if [(int(values[0]), int(values[1])) for values in rows] != expected:
        raise CharacteriseError(f"{path}: printed {len(rows)} of {len(expected)} table points")
    vdd = corner.vdd
    statics = sim.numbers(lines, "static", 3, path)
    levels = [int(values[0]) for values in statics]
    if levels != [1, 0]:
        raise CharacteriseError(f"{path}: printed the static states of the input at {levels}, not [1, 0]")
    if job.output not in job.switched:
        raise CharacteriseError(f"{path}: the outputs that {job.pin} moves, {', '.join(job.switched) or 'none'}, "
                                f"leave out {job.output}")
    shape = (len(SLEWS_NS), len(LOADS_PF))
    edges = []
    for tag, input_edge in ((0, "rise"), (1, "fall")):
        output_edge = input_edge if job.sense == "positive" else ("fall" if input_edge == "rise" else "rise")
        final = vdd if output_edge == "rise" else 0.0
        leak = static_current(path, *statics[tag][1:], final, vdd, f"the input {'high' if tag == 0 else 'low'}")
        delay, slew, energy, capacitance = (grid(shape) for _ in range(4))
        for values in rows:
            row, column = int(values[0]), int(values[1])
            d, s, q, c, v = values[2 + 5 * tag: 7 + 5 * tag]
            load = LOADS_PF[column] * 1e-12
            ramp, half = window(SLEWS_NS[row], LOADS_PF[column], job.settle_ns)
            if abs(v - final) > SETTLED * vdd:
                raise CharacteriseError(f"{path}: {job.output} ends at {v:.3f} V, not {final:g} V, after the "
                                        f"{input_edge} edge at point {row} {column}: the window is too short")
            if d <= 0 or s <= 0:
                raise CharacteriseError(f"{path}: delay {d:g} s or slew {s:g} s is not positive at point "
                                        f"{row} {column}")
            supplied = -q * vdd
            static = -leak * vdd * half * 1e-9
            charged = load * vdd * vdd if output_edge == "rise" else 0.0
            pulled = -c if input_edge == "rise" else c
            if pulled <= 0:
                raise CharacteriseError(f"{path}: the input drew {pulled:g} C on its {input_edge} edge at "
                                        f"point {row} {column}")
            delay[row][column] = d * 1e9
            slew[row][column] = s * 1e9
            # Give this output its share of the event, so a power tool adding the outputs counts it once
            energy[row][column] = (supplied - static - charged) / len(job.switched) * 1e12
            capacitance[row][column] = pulled / vdd * 1e12
        edges.append({"input": input_edge, "output": output_edge, "delay_ns": delay, "slew_ns": slew,
                      "energy_pJ": energy, "input_capacitance_pF": capacitance})
    return {"pin": job.pin, "output": job.output, "state": dict(job.state), "sense": job.sense,
            "switched": list(job.switched), "deck": str(cells.shown(path)), "edges": edges}


def static_current(path, current, held, final, vdd, where):
    """Supply current of the operating point that a half window ends in, refused unless the output sits at final."""
    if abs(held - final) > SETTLED * vdd:
        raise CharacteriseError(f"{path}: the output rests at {held:.3f} V, not {final:g} V, with {where}")
    if current >= 0:
        raise CharacteriseError(f"{path}: supply current {current:g} A with {where} does not flow from VDD")
    return current


def grid(shape):
    return [[None] * shape[1] for _ in range(shape[0])]


def run_leakage(job, corner, netlist):
    deck = leakage_deck(job, corner, netlist)
    lines = sim.run(deck, job.folder)
    path = job.folder / "deck.sp"
    rows = sim.numbers(lines, "leakage", 2, path)
    if [int(values[0]) for values in rows] != list(range(len(job.states))):
        raise CharacteriseError(f"{path}: printed {len(rows)} of {len(job.states)} leakage states")
    found = []
    for (index, current), state in zip(rows, job.states):
        power = -current * corner.vdd * 1e12
        if power <= 0:
            raise CharacteriseError(f"{path}: supply current {current:g} A in state {dict(state)} does not "
                                    "flow from VDD")
        found.append({"state": dict(state), "power_pW": power})
    return {"leakage": found, "deck": str(cells.shown(path))}


def sequence_sources(job, nets, vdd, measured_ramp="ramp"):
    """A PWL source on each input that steps through the job's vectors at the times t1, t2 and so on.

    Its DC level, which an operating point takes and the transient does not, is that of the last vector."""
    vectors = [dict(vector) for vector in job.sequence]
    lines = []
    for name in job.inputs:
        points = [f"0 {vdd * vectors[0][name]:g}"]
        for index in range(1, len(vectors)):
            if vectors[index][name] != vectors[index - 1][name]:
                ramp = measured_ramp if (index == len(vectors) - 1 and job.kind == "sequence") else "fast"
                points += [f"{{t{index}}} {vdd * vectors[index - 1][name]:g}",
                           f"{{t{index}+{ramp}}} {vdd * vectors[index][name]:g}"]
        lines.append(f"v{nets[name]} {nets[name]} 0 dc {vdd * vectors[-1][name]:g} pwl({' '.join(points)})")
    return lines


def phase_times(count, slew_ns, load_pf):
    """Start of each phase after the first, and the end, in ns: set-up phases at the fastest ramp, then the measured one."""
    setup = window(SLEWS_NS[0], load_pf)[1]
    starts = [START_NS + setup * index for index in range(1, count)]
    return starts, starts[-1] + window(slew_ns, load_pf)[1]


def sequence_deck(job, corner, netlist, points=POINTS):
    """One edge of a state-holding cell from one held state, after the vectors that set that state up."""
    points = list(points)
    if not points or any(point not in POINTS for point in points):
        raise CharacteriseError(f"{job.cell}: table points {points} are not on the 7 x 7 table")
    vdd = corner.vdd
    nets = {port: port.lower() for port in job.ports}
    nets.update(VDD="vdd", VSS="vss")
    pin, out = nets[job.pin], nets[job.output]
    vectors = [dict(vector) for vector in job.sequence]
    count = len(vectors)
    times = " ".join(f"t{index}=1n" for index in range(1, count))
    lines = [f"* {job.cell} {job.pin} to {job.output}, {job.name}, {corner.name}"]
    lines += sim.header(corner, [netlist])
    lines += [f".param vdd={vdd:g} fast={SLEWS_NS[0] / (SLEW_HIGH - SLEW_LOW):.6g}n ramp=0.1n cload=1f {times}",
              "vdd vdd 0 {vdd}", "vss vss 0 0"]
    lines += sequence_sources(job, nets, vdd)
    lines += [dut_line(job, nets), f"cload {out} 0 {{cload}}", ".control"]
    # Static supply current and output level of the last vector, which the measured edge leaves the cell in
    lines += static_lines(out)
    mid, low, high = DELAY_LEVEL * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    pin_edge = "rise" if vectors[-1][job.pin] else "fall"
    output_edge = pin_edge if job.sense == "positive" else ("fall" if pin_edge == "rise" else "rise")
    first, last = (low, high) if output_edge == "rise" else (high, low)
    for row, column in points:
        slew_ns, load_pf = SLEWS_NS[row], LOADS_PF[column]
        starts, end = phase_times(count, slew_ns, load_pf)
        measured = starts[-1]
        step = end / STEPS
        lines += [f"alterparam t{index}={start:.6g}n" for index, start in enumerate(starts, 1)]
        lines += [f"alterparam ramp={slew_ns / (SLEW_HIGH - SLEW_LOW):.6g}n", f"alterparam cload={load_pf:.6g}p",
                  "reset", f"tran {step:.6g}n {end:.6g}n 0 {step:.6g}n",
                  f"meas tran delay trig v({pin}) val={mid:g} td={measured:.6g}n {pin_edge}=1 "
                  f"targ v({out}) val={mid:g} td={measured:.6g}n {output_edge}=1",
                  f"meas tran slew trig v({out}) val={first:g} td={measured:.6g}n {output_edge}=1 "
                  f"targ v({out}) val={last:g} td={measured:.6g}n {output_edge}=1",
                  f"meas tran supplied integ i(vdd) from={measured:.6g}n to={end:.6g}n",
                  f"meas tran pulled integ i(v{pin}) from={measured:.6g}n to={end:.6g}n",
                  f"meas tran settled find v({out}) at={end - step:.6g}n",
                  f"meas tran before find v({out}) at={measured - step:.6g}n",
                  f"echo point {row} {column} $&delay $&slew $&supplied $&pulled $&settled $&before"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_sequence(job, corner, netlist):
    deck = sequence_deck(job, corner, netlist)
    lines = sim.run(deck, job.folder)
    path = job.folder / "deck.sp"
    rows = sim.numbers(lines, "point", 8, path)
    if [(int(values[0]), int(values[1])) for values in rows] != list(POINTS):
        raise CharacteriseError(f"{path}: printed {len(rows)} of {len(POINTS)} table points")
    vdd = corner.vdd
    vectors = [dict(vector) for vector in job.sequence]
    input_edge = "rise" if vectors[-1][job.pin] else "fall"
    output_edge = input_edge if job.sense == "positive" else ("fall" if input_edge == "rise" else "rise")
    final = vdd if output_edge == "rise" else 0.0
    statics = sim.numbers(lines, "static", 2, path)
    if len(statics) != 1:
        raise CharacteriseError(f"{path}: printed {len(statics)} static states, not 1")
    leak = static_current(path, *statics[0], final, vdd, f"the inputs at {vectors[-1]}")
    shape = (len(SLEWS_NS), len(LOADS_PF))
    delay, slew, energy, capacitance = (grid(shape) for _ in range(4))
    for values in rows:
        row, column = int(values[0]), int(values[1])
        d, s, q, c, v, before = values[2:]
        where = f"point {row} {column} of {sequential.describe(dict(job.state), job.held)}"
        if abs(before - vdd * job.held) > SETTLED * vdd:
            raise CharacteriseError(f"{path}: {job.output} is at {before:.3f} V before the edge, not "
                                    f"{vdd * job.held:g} V, at {where}")
        if abs(v - final) > SETTLED * vdd:
            raise CharacteriseError(f"{path}: {job.output} ends at {v:.3f} V, not {final:g} V, at {where}")
        if d <= 0 or s <= 0:
            raise CharacteriseError(f"{path}: delay {d:g} s or slew {s:g} s is not positive at {where}")
        load = LOADS_PF[column] * 1e-12
        half = window(SLEWS_NS[row], LOADS_PF[column])[1]
        pulled = -c if input_edge == "rise" else c
        if pulled <= 0:
            raise CharacteriseError(f"{path}: the input drew {pulled:g} C on its {input_edge} edge at {where}")
        charged = load * vdd * vdd if output_edge == "rise" else 0.0
        delay[row][column] = d * 1e9
        slew[row][column] = s * 1e9
        energy[row][column] = (-q * vdd - (-leak * vdd * half * 1e-9) - charged) * 1e12
        capacitance[row][column] = pulled / vdd * 1e12
    edge = {"input": input_edge, "output": output_edge, "delay_ns": delay, "slew_ns": slew, "energy_pJ": energy,
            "input_capacitance_pF": capacitance}
    return {"pin": job.pin, "output": job.output, "state": dict(job.state, **{job.output: job.held}),
            "sense": job.sense, "switched": [job.output], "deck": str(cells.shown(path)), "edges": [edge]}


def run_held(job, corner, netlist):
    """Static supply power in every held state, with the output held at its level by a source."""
    vdd = corner.vdd
    nets = {port: port.lower() for port in job.ports}
    nets.update(VDD="vdd", VSS="vss")
    out = nets[job.output]
    levels = " ".join(f"level_{nets[name]}=0" for name in job.inputs)
    lines = [f"* {job.cell} leakage in its held states, {corner.name}"]
    lines += sim.header(corner, [netlist])
    lines += [f".param vdd={vdd:g} {levels} level_held=0", "vdd vdd 0 {vdd}", "vss vss 0 0"]
    lines += [f"v{nets[name]} {nets[name]} 0 {{level_{nets[name]}*vdd}}" for name in job.inputs]
    lines += [f"vhold {out} 0 {{level_held*vdd}}", dut_line(job, nets), ".control"]
    for index, (state, held) in enumerate(job.states):
        lines += [f"alterparam level_{nets[name]}={level}" for name, level in state]
        lines += [f"alterparam level_held={held}", "reset", "op", "let supply = vdd#branch",
                  "let holding = vhold#branch", f"echo held {index} $&supply $&holding"]
    lines += [".endc", ".end"]
    output = sim.run("\n".join(lines) + "\n", job.folder)
    path = job.folder / "deck.sp"
    rows = sim.numbers(output, "held", 3, path)
    if [int(row[0]) for row in rows] != list(range(len(job.states))):
        raise CharacteriseError(f"{path}: printed {len(rows)} of {len(job.states)} held states")
    found = []
    for (index, supply, holding), (state, held) in zip(rows, job.states):
        where = sequential.describe(dict(state), held)
        try:
            power = sequential.held_power(vdd, supply, holding, held)
        except sequential.StateError as error:
            raise CharacteriseError(f"{path}: {error} in {where}") from None
        found.append({"state": dict(state, **{job.output: held}), "power_pW": power})
    return {"leakage": found, "deck": str(cells.shown(path))}


def run_job(arguments):
    job, corner, netlist = arguments
    if job.kind == "arc":
        return run_arc(job, corner, netlist)
    if job.kind == "sequence":
        return run_sequence(job, corner, netlist)
    if job.kind == "held":
        return run_held(job, corner, netlist)
    return run_leakage(job, corner, netlist)


def fingerprint(cell, corner, netlist):
    """Hash of everything a result depends on, so an unchanged cell is not simulated again."""
    digest = hashlib.sha256()
    for path in (Path(__file__), Path(sim.__file__), Path(logic.__file__), Path(sequential.__file__),
                 cell.family.SOURCE, netlist):
        digest.update(Path(path).read_bytes())
    digest.update(repr(corner).encode())
    return digest.hexdigest()


def result_path(cell_name, corner_name, out_dir=CHAR_DIR):
    return Path(out_dir) / cell_name / f"{corner_name}.json"


@dataclass
class Summary:
    decks: int = 0
    points: int = 0
    reused: int = 0
    seconds: float = 0.0


def characterise(chosen, corner_list=None, extracted=EXTRACTED, out_dir=CHAR_DIR, workers=None, force=False):
    """Simulate every arc and leakage state of the cells and write CHAR_DIR/CELL/CORNER.json."""
    start = time.monotonic()
    corner_list = corner_list or sim.corners()
    summary = Summary()
    plans = []
    for cell in chosen:
        netlist = Path(extracted) / f"{cell.name}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"{netlist}: no extracted netlist for {cell.name}, run signoff extract first")
        for corner in corner_list:
            key = fingerprint(cell, corner, netlist)
            path = result_path(cell.name, corner.name, out_dir)
            if not force and path.is_file():
                try:
                    if json.loads(path.read_text()).get("fingerprint") == key:
                        summary.reused += 1
                        continue
                except ValueError:
                    pass
            jobs = arc_jobs(cell, corner.name, netlist)
            plans.append((cell, corner, netlist, key, path, jobs))

    work = [(job, corner, netlist) for cell, corner, netlist, key, path, jobs in plans for job in jobs]
    summary.decks = len(work)
    summary.points = sum(len(POINTS) if job.kind in ("arc", "sequence") else len(job.states) for job, _, _ in work)
    results = sim.run_all(run_job, work, workers)

    position = 0
    for cell, corner, netlist, key, path, jobs in plans:
        found = results[position:position + len(jobs)]
        position += len(jobs)
        data = {
            "generator": "vumaj/characterise.py",
            "cell": cell.name,
            "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
            "netlist": str(cells.shown(netlist)),
            "fingerprint": key,
            "index_1_ns": list(SLEWS_NS),
            "index_2_pF": list(LOADS_PF),
            "thresholds": {"delay": DELAY_LEVEL, "slew_low": SLEW_LOW, "slew_high": SLEW_HIGH},
            "arcs": [entry for entry in found if "edges" in entry],
            "leakage": [state for entry in found if "leakage" in entry for state in entry["leakage"]],
        }
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(".tmp")
        temporary.write_text(json.dumps(data, indent=1) + "\n")
        temporary.replace(path)
    summary.seconds = time.monotonic() - start
    return summary


def load(cell_name, corner_name, out_dir=CHAR_DIR):
    """The characterisation of one cell at one corner."""
    path = result_path(cell_name, corner_name, out_dir)
    if not path.is_file():
        raise CharacteriseError(f"{path}: not characterised yet, run make first")
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise CharacteriseError(f"{path}: cannot be read ({error})") from None
    for key in ("cell", "corner", "index_1_ns", "index_2_pF", "arcs", "leakage"):
        if key not in data:
            raise CharacteriseError(f"{path}: has no {key}")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise cells on their extracted netlists.")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--force", action="store_true", help="simulate again even where nothing changed")
    args = parser.parse_args(argv)
    try:
        chosen = [cells.cell(name) for name in args.cells] if args.cells else cells.library()
        summary = characterise(chosen, force=args.force)
    except (CharacteriseError, sim.SimError, cells.CellError, ExtractError, logic.LogicError,
            sequential.StateError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterise: {summary.decks} decks, {summary.points} points, {summary.reused} reused, "
          f"{summary.seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
