# Verilog view of the library

import argparse
import re
import sys
from pathlib import Path

from vumaj import logic
from vumaj.files import write_atomic

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_OUT = ROOT / "build" / "views" / "vumaj.v"

SUPPLIES = ("VDD", "VSS")

# Same time units as the kit's cell models
TIMESCALE = "`timescale 1ns/10ps"


class VerilogError(Exception):
    pass


class Expression:
    """Reader for the function strings: names, 1'b0, 1'b1, ~ ! & ^ | and parentheses."""

    def __init__(self, text, where):
        self.text = text
        self.where = where
        try:
            self.tokens = logic.tokens(text)
        except logic.LogicError as error:
            raise VerilogError(f"{where}: {error}") from None
        self.names = set()
        self.position = 0
        if not self.tokens:
            raise VerilogError(f"{where}: is empty")
        self.either()
        if self.position != len(self.tokens):
            raise VerilogError(f"{where}: unexpected {self.tokens[self.position]!r}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise VerilogError(f"{self.where}: ends too early")
        self.position += 1
        return token

    def either(self):
        self.exclusive()
        while self.peek() == "|":
            self.take()
            self.exclusive()

    def exclusive(self):
        self.both()
        while self.peek() == "^":
            self.take()
            self.both()

    def both(self):
        self.unary()
        while self.peek() == "&":
            self.take()
            self.unary()

    def unary(self):
        token = self.take()
        if token in ("~", "!"):
            self.unary()
        elif token == "(":
            self.either()
            if self.peek() != ")":
                raise VerilogError(f"{self.where}: missing ')'")
            self.take()
        elif token.startswith("1'b"):
            pass
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            self.names.add(token)
        else:
            raise VerilogError(f"{self.where}: unexpected {token!r}")


def signal_ports(family):
    """Inputs and outputs in PORTS order, checked against the family's lists."""
    source = family.SOURCE
    ports = [port for port in family.PORTS if port not in SUPPLIES]
    declared = list(family.INPUTS) + list(family.OUTPUTS)
    if sorted(ports) != sorted(declared) or len(set(declared)) != len(declared):
        raise VerilogError(f"{source}: PORTS without VDD and VSS ({', '.join(ports)}) differ from "
                           f"INPUTS and OUTPUTS ({', '.join(declared)})")
    return ports


def functions(family):
    """The checked function of every output."""
    source = family.SOURCE
    missing = [output for output in family.OUTPUTS if output not in family.FUNCTIONS]
    extra = [name for name in family.FUNCTIONS if name not in family.OUTPUTS]
    if missing:
        raise VerilogError(f"{source}: no function for output {', '.join(missing)}")
    if extra:
        raise VerilogError(f"{source}: function for {', '.join(extra)}, which is not an output")
    result = {}
    for output in family.OUTPUTS:
        text = family.FUNCTIONS[output]
        if not isinstance(text, str):
            raise VerilogError(f"{source}: function of {output} is not a string")
        expression = Expression(text, f"{source}: function of {output}")
        for name in sorted(expression.names):
            if name in family.OUTPUTS:
                raise VerilogError(f"{source}: function of {output} names the output {name}, "
                                   "so it is not combinational")
            if name not in family.INPUTS:
                raise VerilogError(f"{source}: function of {output} names the unknown pin {name}")
        result[output] = " ".join(text.split())
    return result


def state_lines(cell):
    """A behavioural block for a state-holding output: reset first, then set, then clear, else hold."""
    from vumaj import sequential

    try:
        state = sequential.spec(cell)
    except sequential.StateError as error:
        raise VerilogError(str(error)) from None
    for text in (state.set_when, state.clear_when):
        Expression(text, f"{cell.family.SOURCE}: STATE of {cell.name}")
    lines = [f"  always @({' or '.join(state.inputs)})"]
    if state.reset:
        lines += [f"    if (!{state.reset})", f"      {state.output} = 1'b0;", f"    else if ({state.set_when})"]
    else:
        lines += [f"    if ({state.set_when})"]
    lines += [f"      {state.output} = 1'b1;", f"    else if ({state.clear_when})", f"      {state.output} = 1'b0;"]
    return state, lines


def module_text(cell, specify=None):
    """One cell model, with the lines of a specify block placed after the function when given."""
    family = cell.family
    ports = signal_ports(family)
    state = None
    if getattr(family, "STATE", None):
        state, behaviour = state_lines(cell)
    outputs = [f"reg {name}" if state and name == state.output else name for name in family.OUTPUTS]
    lines = [
        TIMESCALE,
        "`celldefine",
        f"module {cell.name} ({', '.join(ports)});",
        "",
        f"  input {', '.join(family.INPUTS)};",
        f"  output {', '.join(outputs)};",
        "",
        "  // Function",
    ]
    if state:
        lines += behaviour
    else:
        lines += [f"  assign {output} = {expression};" for output, expression in functions(family).items()]
    if specify:
        lines += ["", "  // Timing"] + [f"  {line}" if line else "" for line in specify]
    lines += ["", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


# Specify delays are taken at the middle input slew and the middle load of the tables
MIDDLE = 3


def specify_lines(cell, tables, where):
    """Path delays of one cell, (rise, fall) in ns from the typical Liberty's default arcs."""
    family = cell.family
    lines = ["specify"]
    for output in family.OUTPUTS:
        for pin in family.INPUTS:
            arc = tables.get((cell.name, output, pin, ""))
            if arc is None:
                raise VerilogError(f"{where}: no arc from {pin} to {output} of {cell.name}")
            pair = [arc.get("cell_rise"), arc.get("cell_fall")]
            if not all(table and len(table) == 7 and all(len(row) == 7 for row in table) for table in pair):
                raise VerilogError(f"{where}: the {pin} to {output} arc of {cell.name} has no 7 x 7 "
                                   "cell_rise and cell_fall tables")
            rise, fall = (table[MIDDLE][MIDDLE] for table in pair)
            lines.append(f"  ({pin} => {output}) = ({rise:.6g}, {fall:.6g});")
    lines.append("endspecify")
    return lines


def library_text(cells, liberty_path=None):
    """Every cell model, with specify delays from the Liberty file when one is given."""
    tables = None
    if liberty_path is not None:
        from vumaj import liberty
        try:
            tables = liberty.delays(liberty_path)
        except liberty.LibertyError as error:
            raise VerilogError(str(error)) from None
    header = "// vumaj/verilog.py from the cell families"
    if liberty_path is not None:
        header += f" and {shown(liberty_path)}"
    parts = [header + "; do not edit\n"]
    for cell in sorted(cells, key=lambda cell: cell.name):
        specify = specify_lines(cell, tables, liberty_path) if tables is not None else None
        parts.append(module_text(cell, specify))
    return "\n".join(parts)


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def write(cells, out_path=DEFAULT_OUT, liberty_path=None):
    text = library_text(cells, liberty_path)
    return write_atomic(out_path, text)


def main(argv=None):
    from vumaj import cells as library

    parser = argparse.ArgumentParser(prog="python -m vumaj.verilog", description="Write the library Verilog models.")
    parser.add_argument("--out", default=str(DEFAULT_OUT), help="output Verilog (default build/views/vumaj.v)")
    parser.add_argument("--liberty", help="typical Liberty file whose delays go into the specify blocks")
    arguments = parser.parse_args(argv)

    try:
        cells = library.library()
        path = write(cells, arguments.out, arguments.liberty)
    except (VerilogError, library.CellError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    print(f"verilog: {len(cells)} cells written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
