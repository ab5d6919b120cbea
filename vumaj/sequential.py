# State-holding cells

import itertools
from dataclasses import dataclass

from vumaj import logic


class StateError(Exception):
    pass


# A source that holds the output at its own level carries the output's leakage and no more. A
# state that the cell does not hold would make it fight the cell, with microamps or more.
HOLDING_LIMIT = 10e-9


def held_power(vdd, supply, holding, held):
    """Static power in pW from VDD and from the source that holds the output, which sits at VDD when high."""
    if abs(holding) > HOLDING_LIMIT:
        raise StateError(f"the source that holds the output carries {holding:g} A, so the cell does not hold it")
    current = supply + (holding if held else 0.0)
    power = -current * vdd * 1e12
    if power <= 0:
        raise StateError(f"the supply current {current:g} A does not flow from VDD")
    return power


@dataclass(frozen=True)
class StateSpec:
    """A cell whose output is set, cleared or held: a C-element, with an active-low reset or none."""
    cell: str
    inputs: tuple
    output: str
    node: str
    set_when: str
    clear_when: str
    reset: str = ""

    @property
    def data(self):
        return tuple(name for name in self.inputs if name != self.reset)


def spec(cell):
    """The StateSpec of a family with STATE, checked against its inputs."""
    family = cell.family
    state = getattr(family, "STATE", None)
    if not state:
        return None
    return spec_of(cell.name, tuple(family.INPUTS), tuple(family.OUTPUTS), state)


def spec_of(name, inputs, outputs, state):
    """A StateSpec from a STATE table, checked against the inputs and outputs."""
    for key in ("output", "node", "set_when", "clear_when"):
        if not isinstance(state.get(key), str) or not state[key]:
            raise StateError(f"{name}: STATE has no {key}")
    reset = state.get("reset") or ""
    if reset and reset not in inputs:
        raise StateError(f"{name}: STATE names the reset pin {reset}, which is not an input")
    if state["output"] not in outputs:
        raise StateError(f"{name}: STATE names the output {state['output']}, which is not an output")

    # Every input must set, clear or reset the state
    used = set(logic.tokens(state["set_when"])) | set(logic.tokens(state["clear_when"])) | {reset}
    for pin in inputs:
        if pin not in used:
            raise StateError(f"{name}: input {pin} is in neither set_when nor clear_when, and STATE names "
                             f"{'no reset pin' if not reset else 'the reset pin ' + reset}")
    result = StateSpec(name, tuple(inputs), state["output"], state["node"], state["set_when"], state["clear_when"],
                       reset)
    for levels in logic.vectors(list(inputs)):
        next_state(result, levels, 0)
    return result


def next_state(state, levels, held):
    """The output once the inputs have settled at these levels, from the held value."""
    if state.reset and not levels[state.reset]:
        return 0
    values = {name: levels[name] for name in state.data}
    setting = logic.evaluate(state.set_when, values)
    clearing = logic.evaluate(state.clear_when, values)
    if setting and clearing:
        raise StateError(f"{state.cell}: the state {describe(levels)} both sets and clears {state.output}, "
                         "so the output is undefined")
    return 1 if setting else 0 if clearing else held


def describe(levels, held=None):
    text = " ".join(f"{name}={level}" for name, level in levels.items())
    return text if held is None else f"{text}, holding {held}"


def stable_states(state):
    """Every input vector with each output value it can hold."""
    found = []
    for levels in logic.vectors(list(state.inputs)):
        for held in (0, 1):
            if next_state(state, levels, held) == held:
                found.append((levels, held))
    return found


@dataclass(frozen=True)
class Arc:
    pin: str
    levels: tuple          # ((input, level), ...) before the edge, the pin included
    held: int              # the output before the edge
    pin_edge: str
    output_edge: str

    @property
    def name(self):
        side = "".join(f"_{name}{level}" for name, level in self.levels if name != self.pin)
        return f"{self.pin}{self.pin_edge[0]}{side}_q{self.held}"


def arcs(state):
    """Every edge of one input that moves the output, from every state that holds it."""
    found = []
    for pin in state.inputs:
        for levels, held in stable_states(state):
            after = dict(levels, **{pin: 1 - levels[pin]})
            moved = next_state(state, after, held)
            if moved != held:
                found.append(Arc(pin, tuple(levels.items()), held, "rise" if levels[pin] == 0 else "fall",
                                 "rise" if moved else "fall"))
    return found


def setting_sequence(state, levels, held):
    """Input vectors that bring the cell from power-up to these levels holding this output, one input a step.

    With a reset the first vector asserts it, and the data inputs move while it is asserted; without
    one, the first vector clears the output. To hold the output high the inputs first set it.
    """
    levels = dict(levels)
    if next_state(state, levels, held) != held:
        raise StateError(f"{state.cell}: {describe(levels)} cannot hold {state.output}={held}")
    current = first_vector(state, state.clear_when, 0)
    if state.reset:
        current[state.reset] = 0
    sequence = [dict(current)]

    def move(name, level):
        nonlocal current
        if current[name] != level:
            current = dict(current, **{name: level})
            sequence.append(dict(current))

    # Set the output first where it must be held high
    if held:
        for name, level in first_vector(state, state.set_when, 1).items():
            if name != state.reset:
                move(name, level)
        if state.reset:
            move(state.reset, 1)

    # Move the data inputs, then the reset, to their levels
    for name in state.data:
        move(name, levels[name])
    if state.reset:
        move(state.reset, levels[state.reset])

    output = 0
    for vector in sequence:
        output = next_state(state, vector, output)
    if sequence[-1] != levels or output != held:
        raise StateError(f"{state.cell}: no sequence of single steps reaches {describe(levels, held)}")
    return sequence


def first_vector(state, expression, output):
    """The first input vector, reset released, in counting order for which the expression holds."""
    for values in itertools.product((0, 1), repeat=len(state.data)):
        levels = dict(zip(state.data, values))
        if logic.evaluate(expression, levels):
            if state.reset:
                levels[state.reset] = 1
            return {name: levels[name] for name in state.inputs}
    raise StateError(f"{state.cell}: no input vector makes {expression!r} true, so {state.output} cannot be "
                     f"{'set' if output else 'cleared'}")


def statetable(state):
    """The Liberty statetable rows: reset first, then every data vector with reset released."""
    rows = []
    if state.reset:
        rows.append(" ".join("L" if name == state.reset else "-" for name in state.inputs) + " : - : L")
    for values in itertools.product((0, 1), repeat=len(state.data)):
        levels = dict(zip(state.data, values))
        if state.reset:
            levels[state.reset] = 1
        setting = next_state(state, levels, 1)
        clearing = next_state(state, levels, 0)
        result = "H" if setting and clearing else "L" if not setting and not clearing else "N"
        rows.append(" ".join(("H" if levels[name] else "L") for name in state.inputs) + f" : - : {result}")
    return rows
