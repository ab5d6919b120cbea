"""Internal energy of FA_X1 as a power tool adds it, against ngspice."""

from pathlib import Path

import pytest

from vumaj import cells, characterise, liberty, logic, sim
from vumaj.extract import ports

CELL = "FA_X1"
POINT = (1, 1)
FACTOR = 1.35

# Large loads at the slow corner, where S still charges its load late in the characteriser's window
SLOW = "slow_1p08V_125C"
LARGE_POINTS = ((5, 5), (6, 6))

# Each half of the bench window: the ramp, then 4 ns and 250 ns a pF of load for the output to settle
SETTLE_NS = 4.0
SETTLE_NS_PER_PF = 250.0
STEPS = 10000

# Leakage is the mean supply current over the last quarter of each half, taken over the whole half; a mean, since
# the trapezoidal rule leaves the current alternating from step to step on a settled load. It may be at most this
# share of the energy, or the supply has not settled
LEAKED_SHARE = 0.05


def built(path):
    path = Path(path)
    assert path.is_file(), f"{path} is missing, run make first"
    return path


def switched(family, pin, state):
    return logic.switched({output: family.FUNCTIONS[output] for output in family.OUTPUTS}, pin, state)


def group_for(tables, cell, output, pin, state):
    """The internal_power group a state-aware tool applies: the one whose when holds, else the one without."""
    matching = [(when, found) for (name, out, related, when), found in tables.items()
                if (name, out, related) == (cell, output, pin) and when and logic.evaluate(when, state)]
    if len(matching) > 1:
        raise AssertionError(f"{cell}/{output} from {pin}: {len(matching)} groups hold in {state}")
    if matching:
        return matching[0]
    default = tables.get((cell, output, pin, ""))
    if default is None:
        raise AssertionError(f"{cell}/{output} from {pin}: no internal_power group for {state}")
    return "", default


def table_energy(tables, cell, family, pin, state, point):
    """Rise plus fall energy in fJ at one table point, added over the outputs that the edge moves."""
    row, column = point
    total = 0.0
    for output in switched(family, pin, state):
        when, found = group_for(tables, cell, output, pin, state)
        share = sum(found[f"{edge}_power"][row][column] for edge in ("rise", "fall")) * 1000
        print(f"    {output} from {pin} when {when or '(none)'}: {share:.2f} fJ")
        total += share
    return total


def bench(corner, netlist, family, pin, state, point):
    """One rise and one fall of pin in a state, every output loaded: the internal energy and the leakage in fJ."""
    slew, load = characterise.SLEWS_NS[point[0]], characterise.LOADS_PF[point[1]]
    vdd = corner.vdd
    ramp = slew / (characterise.SLEW_HIGH - characterise.SLEW_LOW)
    half = ramp + SETTLE_NS + SETTLE_NS_PER_PF * load
    step = half / STEPS
    start, middle = 0.05, 0.05 + half
    end = middle + half
    order = ports(netlist, CELL)
    nets = {port: port.lower() for port in order}
    nets.update(VDD="vdd", VSS="vss")
    lines = [f"* {CELL} {pin} toggles with {state}, {corner.name}"]
    lines += sim.header(corner, [netlist])
    lines += [f"vdd vdd 0 {vdd:g}", "vss vss 0 0",
              f"v{pin.lower()} {nets[pin]} 0 pwl(0 0 {start:g}n 0 {start + ramp:.6g}n {vdd:g} "
              f"{middle:g}n {vdd:g} {middle + ramp:.6g}n 0)"]
    lines += [f"v{name.lower()} {nets[name]} 0 {vdd * level:g}" for name, level in state.items()]
    lines.append(f"xdut {' '.join(nets[port] for port in order)} {CELL}")
    lines += [f"c{output.lower()} {nets[output]} 0 {load:g}p" for output in family.OUTPUTS]
    lines += [".control", f"tran {step:.6g}n {end:.6g}n 0 {step:.6g}n",
              f"meas tran charge integ i(vdd) from=0 to={end:.6g}n",
              f"meas tran raised avg i(vdd) from={middle - half / 4:.6g}n to={middle:.6g}n",
              f"meas tran lowered avg i(vdd) from={end - half / 4:.6g}n to={end:.6g}n"]
    moved = switched(family, pin, state)
    for output in moved:
        lines += [f"meas tran {output.lower()}_high find v({nets[output]}) at={middle - step:.6g}n",
                  f"meas tran {output.lower()}_low find v({nets[output]}) at={end - step:.6g}n"]
    levels = " ".join(f"$&{output.lower()}_high $&{output.lower()}_low" for output in moved)
    lines += [f"echo energy $&charge $&raised $&lowered {levels}", ".endc", ".end"]
    folder = (characterise.RUN_DIR.parent / "power" / corner.name / f"{point[0]}{point[1]}" /
              f"{pin}_{''.join(map(str, state.values()))}")
    output_lines = sim.run("\n".join(lines) + "\n", folder)
    values = sim.one_row(output_lines, "energy", 3 + 2 * len(moved), folder / "deck.sp")
    charge, raised, lowered = values[:3]

    # Check that each output that should move went to one rail and came back
    for index, output in enumerate(moved):
        first, last = values[3 + 2 * index: 5 + 2 * index]
        assert min(abs(first), abs(first - vdd)) < 0.02 * vdd and abs(first - last) > 0.98 * vdd, \
            f"{output} sat at {first:.3f} V and {last:.3f} V in {folder / 'deck.sp'}"

    # Take away the leakage of the state that each half settles in
    supplied = -charge * vdd
    leaked = -(raised * middle + lowered * (end - middle)) * vdd * 1e-9
    charged = len(moved) * load * 1e-12 * vdd * vdd
    energy = supplied - leaked - charged
    assert abs(leaked) <= LEAKED_SHARE * energy, \
        f"{leaked * 1e15:.3f} fJ taken as leakage against {energy * 1e15:.2f} fJ: the supply has not settled in " \
        f"{folder / 'deck.sp'}"
    return energy * 1e15, leaked * 1e15


def compare(corner_name, pin, point, alone=False):
    """Ratios of the Liberty energy to ngspice over the side states of pin, or only those where S moves alone."""
    cell = cells.cell(CELL)
    family = cell.family
    corner = sim.corner(corner_name)
    netlist = built(characterise.EXTRACTED / f"{CELL}.spice")
    tables = liberty.powers(built(liberty.main_path(corner_name)))
    print(f"\npower: {CELL} {pin} at table point {point}, {corner_name}, every output loaded, "
          f"Liberty summed over the outputs that switch against ngspice")
    states = [state for state in logic.vectors([name for name in family.INPUTS if name != pin])
              if not alone or len(switched(family, pin, state)) == 1]
    simulated_all = sim.run_all(lambda state: bench(corner, netlist, family, pin, state, point), states)
    ratios = []
    for state, (simulated, leaked) in zip(states, simulated_all):
        print(f"  {state}, {' and '.join(switched(family, pin, state))} switch")
        table = table_energy(tables, CELL, family, pin, state, point)
        ratio = table / simulated
        print(f"    Liberty {table:.2f} fJ, ngspice {simulated:.2f} fJ after {leaked:.2f} fJ of leakage, "
              f"ratio {ratio:.3f}")
        ratios.append(ratio)
    return ratios


@pytest.mark.parametrize("corner_name", [corner.name for corner in sim.corners()])
@pytest.mark.parametrize("pin", cells.cell(CELL).family.INPUTS)
def test_energy_added_over_the_outputs_that_switch(corner_name, pin):
    ratios = compare(corner_name, pin, POINT)
    assert all(1 / FACTOR <= ratio <= FACTOR for ratio in ratios), ratios


@pytest.mark.parametrize("point", LARGE_POINTS)
@pytest.mark.parametrize("pin", cells.cell(CELL).family.INPUTS)
def test_energy_at_large_loads_where_s_moves_alone(pin, point):
    ratios = compare(SLOW, pin, point, alone=True)
    assert len(ratios) == 2 and all(1 / FACTOR <= ratio <= FACTOR for ratio in ratios), ratios
