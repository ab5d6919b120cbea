# Liberty writer

import argparse
import re
import statistics
import sys
from pathlib import Path

from vumaj import cells, logic, sequential, sim
from vumaj.files import write_atomic
from vumaj import template as row_template
from vumaj.characterise import CHAR_DIR, CharacteriseError, load, result_path

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "build" / "views"
EARLY = VIEWS / "early"
TEMPLATE = ROOT / "build" / "template" / "sg13g2.json"

MAX_TRANSITION = 2.5074
MAX_CAPACITANCE = 0.3
TABLE = "TIMING_DELAY_7x7"
POWER = "POWER_7x7"


class LibertyError(Exception):
    pass


def worst(states):
    """The slowest of the side states' values at one table point."""
    return max(states)


def fastest(states):
    """The fastest of the side states' values at one table point."""
    return min(states)


def pointwise(tables, pick):
    """One table from several of the same shape, pick applied at each point."""
    if not tables:
        raise LibertyError("no table to pick from")
    rows, columns = len(tables[0]), len(tables[0][0])
    for table in tables:
        if len(table) != rows or any(len(row) != columns for row in table):
            raise LibertyError("the side states' tables differ in shape")
    return [[pick([table[row][column] for table in tables]) for column in range(columns)] for row in range(rows)]


def number(value):
    return f"{value:.6g}"


def index_line(key, values):
    return f'{key} ("{", ".join(number(value) for value in values)}");'


def table_lines(group, template, index_1, index_2, values, indent):
    pad = " " * indent
    lines = [f"{pad}{group} ({template}) {{",
             f"{pad}  {index_line('index_1', index_1)}",
             f"{pad}  {index_line('index_2', index_2)}",
             f"{pad}  values ( \\"]
    for position, row in enumerate(values):
        end = ", \\" if position < len(values) - 1 else " \\"
        lines.append(f'{pad}    "{", ".join(number(value) for value in row)}"{end}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def condition(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def sense_of(arcs):
    senses = {arc["sense"] for arc in arcs}
    if senses == {"positive"}:
        return "positive_unate"
    if senses == {"negative"}:
        return "negative_unate"
    return "non_unate"


def edges_to(arcs, output_edge):
    """Every measured edge of the arcs that moves the output in that direction."""
    found = [edge for arc in arcs for edge in arc["edges"] if edge["output"] == output_edge]
    if not found:
        raise LibertyError(f"no side state gives an output {output_edge}")
    return found


def power_lines(pin, arcs, index_1, index_2):
    """Internal power of one output from one pin: the mean over the side states, or one group per side state
    where the edge moves a different set of outputs from state to state, so each share holds under its when."""
    moved = {tuple(arc["switched"]) for arc in arcs}
    if len(moved) == 1:
        parts = [("", arcs)]
    else:
        states = {}
        for arc in arcs:
            states.setdefault(condition(arc["state"]), []).append(arc)
        parts = sorted(states.items())
    lines = []
    for when, chosen in parts:
        lines += ["      internal_power () {", f'        related_pin : "{pin}";']
        if when:
            lines.append(f'        when : "{when}";')
        for edge in ("rise", "fall"):
            found = edges_to(chosen, edge)
            lines += table_lines(f"{edge}_power", POWER, index_1, index_2,
                                 pointwise([entry["energy_pJ"] for entry in found], statistics.fmean), 8)
        lines.append("      }")
    return lines


def cell_lines(cell, data, area, pick):
    family = cell.family
    index_1, index_2 = data["index_1_ns"], data["index_2_pF"]
    leakage = data["leakage"]
    if not leakage:
        raise LibertyError(f"{cell.name}: no leakage state")
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(area)};",
             f"    cell_leakage_power : {number(statistics.fmean(state['power_pW'] for state in leakage))};"]
    for state in leakage:
        lines += ["    leakage_power () {", f"      value : {number(state['power_pW'])};",
                  f'      when : "{condition(state["state"])}";', "    }"]

    # State table of a state-holding cell, on its internal node
    state = sequential.spec(cell)
    if state:
        lines += [f'    statetable ("{" ".join(state.inputs)}", "{state.node}") {{']
        rows = sequential.statetable(state)
        lines += [f'      table : "{rows[0]}, \\'] + [f"               {row}, \\" for row in rows[1:-1]] + \
                 [f'               {rows[-1]}";', "    }",
                  f"    pin ({state.node}) {{", '      direction : "internal";', f'      internal_node : "{state.node}";',
                  "    }"]

    # Outputs with their timing and energy
    for output in family.OUTPUTS:
        if state and output == state.output:
            behaviour = [f'      state_function : "{state.node}";', f'      internal_node : "{state.node}";']
        else:
            behaviour = [f'      function : "{logic.liberty_function(family.FUNCTIONS[output])}";']
        lines += [f"    pin ({output}) {{", '      direction : "output";'] + behaviour + \
                 [f"      max_capacitance : {number(MAX_CAPACITANCE)};"]
        for pin in family.INPUTS:
            arcs = [arc for arc in data["arcs"] if arc["pin"] == pin and arc["output"] == output]
            if not arcs:
                continue
            lines += ["      timing () {", f'        related_pin : "{pin}";',
                      f"        timing_sense : {sense_of(arcs)};", "        timing_type : combinational;"]
            for edge, delay, slew in (("rise", "cell_rise", "rise_transition"),
                                      ("fall", "cell_fall", "fall_transition")):
                found = edges_to(arcs, edge)
                lines += table_lines(delay, TABLE, index_1, index_2,
                                     pointwise([entry["delay_ns"] for entry in found], pick), 8)
                lines += table_lines(slew, TABLE, index_1, index_2,
                                     pointwise([entry["slew_ns"] for entry in found], pick), 8)
            lines.append("      }")
        for pin in family.INPUTS:
            arcs = [arc for arc in data["arcs"] if arc["pin"] == pin and arc["output"] == output]
            if not arcs:
                continue
            lines += power_lines(pin, arcs, index_1, index_2)
        lines.append("    }")

    # Inputs with their capacitance
    for pin in family.INPUTS:
        arcs = [arc for arc in data["arcs"] if arc["pin"] == pin]
        if not arcs:
            raise LibertyError(f"{cell.name}: input {pin} has no arc, so no capacitance")
        by_edge = {}
        for edge in ("rise", "fall"):
            values = [value for arc in arcs for entry in arc["edges"] if entry["input"] == edge
                      for row in entry["input_capacitance_pF"] for value in row]
            by_edge[edge] = (statistics.fmean(values), min(values), max(values))
        lines += [f"    pin ({pin}) {{", '      direction : "input";',
                  f"      max_transition : {number(MAX_TRANSITION)};",
                  f"      capacitance : {number((by_edge['rise'][0] + by_edge['fall'][0]) / 2)};"]
        for edge in ("rise", "fall"):
            mean, least, most = by_edge[edge]
            lines += [f"      {edge}_capacitance : {number(mean)};",
                      f"      {edge}_capacitance_range ({number(least)}, {number(most)});"]
        lines.append("    }")
    lines.append("  }")
    return lines


def header_lines(name, corner):
    index_1 = ", ".join(number(value) for value in (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074))
    index_2 = ", ".join(number(value) for value in (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3))
    return [
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        f"  default_max_capacitance : {number(MAX_CAPACITANCE)};",
        f"  default_max_transition : {number(MAX_TRANSITION)};",
        "  default_output_pin_cap : 0;",
        "  in_place_swap_mode : match_footprint;",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner['temp']:g};",
        f"  nom_voltage : {corner['vdd']:g};",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {corner['temp']:g};",
        f"    voltage : {corner['vdd']:g};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  lu_table_template ({TABLE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{index_1}");',
        f'    index_2 ("{index_2}");',
        "  }",
        f"  power_lut_template ({POWER}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{index_1}");',
        f'    index_2 ("{index_2}");',
        "  }",
    ]


def cell_area(cell, template):
    site = template["site"]
    return cell.sites * site["width"] * site["height"]


def library_text(chosen, corner_name, early=False, char_dir=CHAR_DIR, template_path=TEMPLATE):
    """One Liberty file for the cells at a corner: the slowest side state, or the fastest for an early file."""
    template = row_template.load(template_path)
    name = f"vumaj_{corner_name}_early" if early else f"vumaj_{corner_name}"
    pick = fastest if early else worst
    datasets = [(cell, load(cell.name, corner_name, char_dir)) for cell in sorted(chosen, key=lambda c: c.name)]
    if not datasets:
        raise LibertyError("no cell to write")
    corner = datasets[0][1]["corner"]
    what = "the fastest side state, for read_liberty -min after the main file" if early else "the slowest side state"
    lines = [f"/* {name}: written by vumaj/liberty.py from {cells.shown(char_dir)}, {what}; do not edit */", ""]
    for cell, data in datasets:
        source = cells.shown(result_path(cell.name, corner_name, char_dir))
        try:
            if not lines[2:]:
                lines += header_lines(name, corner)
            if data["corner"] != corner:
                raise LibertyError(f"characterised at {data['corner']}, not at {corner}")
            lines += cell_lines(cell, data, cell_area(cell, template), pick)
        except LibertyError as error:
            raise LibertyError(f"{source}: {cell.name}: {error}") from None
        except sequential.StateError as error:
            raise LibertyError(f"{source}: {error}") from None
        except (KeyError, TypeError, IndexError, ValueError) as error:
            raise LibertyError(f"{source}: {cell.name} at {corner_name}: the characterisation is incomplete "
                               f"({error!r})") from None
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_text(text, path):
    return write_atomic(path, text)


def main_path(corner_name, views=VIEWS):
    return Path(views) / f"vumaj_{corner_name}.lib"


def early_path(corner_name, early_dir=EARLY):
    return Path(early_dir) / f"vumaj_{corner_name}_early.lib"


def write(chosen, corner_names=None, views=VIEWS, early_dir=EARLY, char_dir=CHAR_DIR, template_path=TEMPLATE):
    """Main and early Liberty files of every corner."""
    corner_names = corner_names or [corner.name for corner in sim.corners()]
    written = []
    for corner_name in corner_names:
        written.append(write_text(library_text(chosen, corner_name, False, char_dir, template_path),
                                  main_path(corner_name, views)))
        written.append(write_text(library_text(chosen, corner_name, True, char_dir, template_path),
                                  early_path(corner_name, early_dir)))
    return written


# Reader for the groups and attributes of a Liberty file
def parse(text, where):
    """Nested groups of a Liberty file: each is (kind, name, attributes, children)."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    pattern = re.compile(r'\s*(?:(?P<open>[A-Za-z_][\w.]*)\s*\((?P<args>[^)]*)\)\s*\{'
                         r'|(?P<close>\})'
                         r'|(?P<key>[A-Za-z_][\w.]*)\s*:\s*(?P<value>"[^"]*"|[^;]*?)\s*;'
                         r'|(?P<call>[A-Za-z_][\w.]*)\s*\((?P<callargs>[^)]*)\)\s*;)', re.S)
    root = ("", "", {}, [])
    stack = [root]
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position >= len(text):
            break
        match = pattern.match(text, position)
        if not match:
            raise LibertyError(f"{where}: cannot read {text[position:position + 60].strip()!r}")
        position = match.end()
        if match.group("open"):
            group = (match.group("open"), match.group("args").strip().strip('"'), {}, [])
            stack[-1][3].append(group)
            stack.append(group)
        elif match.group("close"):
            if len(stack) == 1:
                raise LibertyError(f"{where}: a brace closes no group")
            stack.pop()
        elif match.group("key"):
            stack[-1][2][match.group("key")] = match.group("value").strip('"')
        else:
            stack[-1][2].setdefault(match.group("call"), []).append(match.group("callargs"))
    if len(stack) != 1:
        raise LibertyError(f"{where}: {len(stack) - 1} groups are not closed")
    return root[3]


def values_of(group):
    """The numbers of a table group's values attribute, row by row."""
    rows = group[2].get("values")
    if not rows:
        raise LibertyError(f"table {group[0]} has no values")
    text = rows[0]
    try:
        return [[float(number) for number in row.split(",")] for row in text.split('"')[1::2]]
    except ValueError:
        raise LibertyError(f"table {group[0]} has a value that is not a number: {text.strip()!r}") from None


def related_groups(path, kind):
    """Every group of that kind under a pin of a Liberty file: (cell, pin, related pin, when, group)."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: Liberty file not found")
    for library in parse(path.read_text(), path):
        for cell in library[3]:
            if cell[0] != "cell":
                continue
            for pin in cell[3]:
                if pin[0] != "pin":
                    continue
                for group in pin[3]:
                    if group[0] != kind:
                        continue
                    related = group[2].get("related_pin")
                    if related is None:
                        article = "an" if kind[0] in "aeiou" else "a"
                        raise LibertyError(f"{path}: {article} {kind} group of {cell[1]}/{pin[1]} has no related_pin")
                    yield cell[1], pin[1], related, group[2].get("when", ""), group


def delays(path):
    """Delay tables of a Liberty file: {(cell, output, related pin, when): {"cell_rise": table, ...}}."""
    found = {}
    for cell, pin, related, when, timing in related_groups(path, "timing"):
        found[(cell, pin, related, when)] = {table[0]: values_of(table) for table in timing[3]
                                             if table[0] in ("cell_rise", "cell_fall")}
    return found


def powers(path):
    """Internal power tables of a Liberty file: {(cell, output, related pin, when): {"rise_power": table, ...}}."""
    found = {}
    for cell, pin, related, when, group in related_groups(path, "internal_power"):
        if (cell, pin, related, when) in found:
            raise LibertyError(f"{path}: {cell}/{pin} has two internal_power groups from {related} "
                               f"when {when or '(none)'}")
        try:
            tables = {table[0]: values_of(table) for table in group[3] if table[0] in ("rise_power", "fall_power")}
        except LibertyError as error:
            raise LibertyError(f"{path}: {cell}/{pin} from {related}: {error}") from None
        if set(tables) != {"rise_power", "fall_power"}:
            raise LibertyError(f"{path}: the internal_power group of {cell}/{pin} from {related} lacks a "
                               "rise_power or fall_power table")
        found[(cell, pin, related, when)] = tables
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the Liberty files from the characterisation JSON.")
    parser.parse_args(argv)
    try:
        for path in write(cells.library()):
            print(f"  {cells.shown(path)}")
    except (LibertyError, CharacteriseError, cells.CellError, sim.SimError, row_template.TemplateError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
