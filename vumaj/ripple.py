# Ripple-path score of an adder cell

from pathlib import Path

from vumaj import logic, scoring, sim
from vumaj.extract import ports
from vumaj.scoring import DRIVER, LOAD_COUNT, START_NS, STEPS, ScoringError

# A 16-bit ripple adder's carry runs through 14 inner stages between the first CO and the last CI
STAGES = 14
HALF_NS = 2.0
EDGES = ("rise", "fall")


def flipped(edge):
    return "fall" if edge == "rise" else "rise"


def propagate_states(target, carry_in, carry_out):
    """States of the other inputs in which the carry output follows the carry input."""
    function = target.function[carry_out]
    found = []
    for state, sense in logic.sensitising_states(function, carry_in, target.inputs):
        if sense != "positive":
            raise ScoringError(f"{target.name}: {carry_out} falls as {carry_in} rises in {state}")
        found.append(state)
    if not found:
        raise ScoringError(f"{target.name}: {carry_out} never follows {carry_in}")
    return found


def chain_deck(target, corner, driver_netlist, carry_in, carry_out, first, middle, last, switching, measured):
    """Three instances chained carry out to carry in; the first's switching input is driven by a kit inverter.

    first, middle and last give the levels of each instance's other inputs. measured is (trigger net,
    trigger sense, target net, target sense), each sense "positive" where that net moves with the
    switching input and "negative" where it moves against it.
    """
    vdd = corner.vdd
    order = scoring.subcircuit_ports(target)
    driver_order = ports(driver_netlist, DRIVER)
    ramp = scoring.DRIVER_SLEW_NS / 0.6
    t1 = START_NS + HALF_NS
    end = t1 + HALF_NS
    step = end / STEPS

    def inverter(name, a, y, supply):
        return scoring.inverter_line(name, driver_order, a, y, supply)

    lines = [f"* {target.name} ripple chain, {switching} of the first switching, {corner.name}"]
    lines += sim.header(corner, [driver_netlist, *target.netlists])
    lines += [f".param vdd={vdd:g}", "vdd vdd 0 {vdd}", "vloads vloads 0 {vdd}", "vss vss 0 0",
              f"vsrc src 0 pwl(0 {vdd:g} {START_NS}n {vdd:g} {START_NS + ramp:.6g}n 0 {t1:.6g}n 0 "
              f"{t1 + ramp:.6g}n {vdd:g})",
              inverter("xdrive", "src", "driven", "vdd")]
    for index, levels in enumerate((first, middle, last), 1):
        nets = {"VDD": "vdd", "VSS": "vss"}
        for name in target.inputs:
            nets[name] = f"{name.lower()}{index}"
        for name in target.outputs:
            nets[name] = f"{name.lower()}{index}"
        if index > 1:
            nets[carry_in] = f"{carry_out.lower()}{index - 1}"
        for name in target.inputs:
            if index == 1 and name == switching:
                nets[name] = "driven"
            elif not (index > 1 and name == carry_in):
                lines.append(f"v{name.lower()}{index} {nets[name]} 0 {vdd * levels[name]:g}")
        missing = [port for port in order if port not in nets]
        if missing:
            raise ScoringError(f"{target.name}: ports {', '.join(missing)} are neither inputs, outputs nor supplies")
        lines.append(f"x{index} {' '.join(nets[port] for port in order)} {target.name}")

        # Load every output that no later instance takes
        for name in target.outputs:
            if index < 3 and name == carry_out:
                continue
            for load in range(LOAD_COUNT):
                lines.append(inverter(f"xload_{nets[name]}_{load}", nets[name], f"sink_{nets[name]}_{load}", "vloads"))

    # Measure both edges of the switching input
    trigger, trigger_sense, target_net, target_sense = measured
    mid = vdd / 2
    lines += [".control", f"tran {step:.6g}n {end:.6g}n 0 {step:.6g}n"]
    printed = []
    for tag, (start, stop, pin_edge) in enumerate(((0, t1, "rise"), (t1, end, "fall"))):
        trigger_edge = pin_edge if trigger_sense == "positive" else flipped(pin_edge)
        edge = pin_edge if target_sense == "positive" else flipped(pin_edge)
        lines.append(f"meas tran d{tag} trig v({trigger}) val={mid:g} td={start:.6g}n {trigger_edge}=1 "
                     f"targ v({target_net}) val={mid:g} td={start:.6g}n {edge}=1")
        lines.append(f"meas tran v{tag} find v({target_net}) at={stop - step:.6g}n")
        printed += [f"d{tag}", f"v{tag}"]
    lines.append("echo chain " + " ".join(f"$&{name}" for name in printed))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", printed


def run_chain(arguments):
    target, corner, driver_netlist, folder, deck_arguments, final_senses = arguments
    text, printed = chain_deck(target, corner, driver_netlist, *deck_arguments)
    lines = sim.run(text, folder)
    path = Path(folder) / "deck.sp"
    values = dict(zip(printed, sim.one_row(lines, "chain", len(printed), path)))
    delays = []
    for tag, final in enumerate(final_senses):
        level = final * corner.vdd
        if abs(values[f"v{tag}"] - level) > scoring.SETTLED * corner.vdd:
            raise ScoringError(f"{path}: the measured output ends at {values[f'v{tag}']:.3f} V, not {level:g} V")
        if values[f"d{tag}"] <= 0:
            raise ScoringError(f"{path}: delay {values[f'd{tag}']:g} s is not positive")
        delays.append(values[f"d{tag}"] * 1e12)
    return {"deck": str(path), "delays_ps": delays}


def chain_jobs(target, carry_in="CI", carry_out="CO", sum_output="S"):
    """Every chain deck of the score as (term, name, deck arguments, final levels, carry edge of each pin edge).

    The carry edge is the edge of the rippling carry while the first instance's switching input
    rises and then falls, so the terms of one path edge can be added up.
    """
    states = propagate_states(target, carry_in, carry_out)
    through = states[0]
    first_carry = f"{carry_out.lower()}1"
    second_carry = f"{carry_out.lower()}2"
    jobs = []

    # First carry out: every input of the first instance that moves its carry out, through the driver
    for transition in scoring.transitions(target):
        moved = dict(transition.sensitised)
        if carry_out not in moved:
            continue
        sense = moved[carry_out]
        first = {**dict(transition.state), transition.pin: 0}
        carries = EDGES if sense == "positive" else tuple(flipped(edge) for edge in EDGES)
        jobs.append(("first", f"first_{transition.name}",
                     (carry_in, carry_out, first, through, through, transition.pin,
                      ("src", "negative", first_carry, sense)),
                     [1, 0] if sense == "positive" else [0, 1], carries))

    # Carry stage: the middle instance's carry in to carry out, in every propagating state
    for state in states:
        name = "carry" + "".join(f"_{key}{value}" for key, value in state.items())
        jobs.append(("carry", name, (carry_in, carry_out, {**through, carry_in: 0}, state, through, carry_in,
                                     (first_carry, "positive", second_carry, "positive")), [1, 0], EDGES))

    # Sum: the third instance's carry in, driven by the second carry out, to its sum in every state that moves it
    sums = logic.sensitising_states(target.function[sum_output], carry_in, target.inputs)
    if not sums:
        raise ScoringError(f"{target.name}: {sum_output} never follows {carry_in}")
    for state, sense in sums:
        name = "sum" + "".join(f"_{key}{value}" for key, value in state.items())
        jobs.append(("sum", name, (carry_in, carry_out, {**through, carry_in: 0}, through, state, carry_in,
                                   (second_carry, "positive", f"{sum_output.lower()}3", sense)),
                     [1, 0] if sense == "positive" else [0, 1], EDGES))
    return jobs


def path(jobs, results):
    """The slowest path: for each carry edge the slowest first, carry and sum terms, then the slower edge."""
    paths = []
    for edge in EDGES:
        delays = {kind: [] for kind in ("first", "carry", "sum")}
        for (kind, name, _, _, carries), result in zip(jobs, results):
            delays[kind] += [(delay, name) for carry_edge, delay in zip(carries, result["delays_ps"])
                             if carry_edge == edge]
        missing = [kind for kind, found in delays.items() if not found]
        if missing:
            raise ScoringError(f"no {' or '.join(missing)} delay with the carry {edge}")
        first = max(delays["first"])
        carry = max(delays["carry"])
        last = max(delays["sum"])
        paths.append({"carry_edge": edge, "delay_ps": first[0] + STAGES * carry[0] + last[0],
                      "first_carry_ps": first[0], "carry_ps": carry[0], "sum_ps": last[0],
                      "picked": {"first": first[1], "carry": carry[1], "sum": last[1]}})
    return max(paths, key=lambda entry: entry["delay_ps"])


def chain(target, corner, driver_netlist, folder, workers=None, carry_in="CI", carry_out="CO", sum_output="S"):
    """First carry out through the driver, the inner carry stage 14 times and the last carry in to sum."""
    folder = Path(folder)
    jobs = chain_jobs(target, carry_in, carry_out, sum_output)
    work = [(target, corner, driver_netlist, folder / name, deck_arguments, finals)
            for _, name, deck_arguments, finals, _ in jobs]
    results = sim.run_all(run_chain, work, workers)
    try:
        slowest = path(jobs, results)
    except ScoringError as error:
        raise ScoringError(f"{target.name}: {error}") from None

    # The slowest stage over both edges and every propagating state, reported beside the path
    stage = max(delay for (kind, *_), result in zip(jobs, results) if kind == "carry" for delay in result["delays_ps"])
    decks = [{"kind": kind, "name": name, "carry_edges": list(carries), "delays_ps": result["delays_ps"]}
             for (kind, name, _, _, carries), result in zip(jobs, results)]
    return dict(first_carry_ps=slowest["first_carry_ps"], carry_ps=slowest["carry_ps"], sum_ps=slowest["sum_ps"],
                carry_edge=slowest["carry_edge"], picked=slowest["picked"], slowest_carry_ps=stage,
                delay_ps=slowest["delay_ps"], chain=decks)


def score(target, corner, driver_netlist, folder, workers=None, carry_in="CI", carry_out="CO", sum_output="S"):
    """The ripple path as the delay score, with energy, capacitance and the slowest arc of one instance."""
    folder = Path(folder)
    path_figures = chain(target, corner, driver_netlist, folder, workers, carry_in, carry_out, sum_output)
    single = scoring.score(target, corner, driver_netlist, folder / "single", workers=workers)
    return dict(single, slowest_arc_ps=single["delay_ps"], **path_figures)
