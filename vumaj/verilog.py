# Verilog view of the library

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_OUT = ROOT / "build" / "views" / "vumaj.v"

SUPPLIES = ("VDD", "VSS")

# Same time units as the kit's cell models
TIMESCALE = "`timescale 1ns/10ps"

TOKEN = re.compile(r"\s*(?:(1'b[01])|([A-Za-z_][A-Za-z0-9_]*)|([~!&|^()]))")


class VerilogError(Exception):
    pass


class Expression:
    """Reader for the function strings: names, 1'b0, 1'b1, ~ ! & ^ | and parentheses."""

    def __init__(self, text, where):
        self.text = text
        self.where = where
        self.tokens = []
        position = 0
        text = text.rstrip()
        while position < len(text):
            match = TOKEN.match(text, position)
            if not match:
                raise VerilogError(f"{where}: cannot read {text[position:].strip()!r}")
            self.tokens.append(match.group(match.lastindex))
            position = match.end()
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


def module_text(cell, specify=None):
    """One cell model, with the lines of a specify block placed after the function when given."""
    family = cell.family
    ports = signal_ports(family)
    assigns = functions(family)
    lines = [
        TIMESCALE,
        "`celldefine",
        f"module {cell.name} ({', '.join(ports)});",
        "",
        f"  input {', '.join(family.INPUTS)};",
        f"  output {', '.join(family.OUTPUTS)};",
        "",
        "  // Function",
    ]
    lines += [f"  assign {output} = {expression};" for output, expression in assigns.items()]
    if specify:
        lines += ["", "  // Timing"] + [f"  {line}" if line else "" for line in specify]
    lines += ["", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def library_text(cells):
    parts = ["// vumaj/verilog.py from the cell families; do not edit\n"]
    parts += [module_text(cell) for cell in sorted(cells, key=lambda cell: cell.name)]
    return "\n".join(parts)


def write(cells, out_path=DEFAULT_OUT):
    text = library_text(cells)

    # Write beside the target, then rename
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=out_path.parent, prefix=out_path.name + ".", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, out_path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise
    return out_path


def main(argv=None):
    from vumaj import cells as library

    parser = argparse.ArgumentParser(prog="python -m vumaj.verilog", description="Write the library Verilog models.")
    parser.add_argument("--out", default=str(DEFAULT_OUT), help="output Verilog (default build/views/vumaj.v)")
    arguments = parser.parse_args(argv)

    try:
        cells = library.library()
        path = write(cells, arguments.out)
    except (VerilogError, library.CellError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    print(f"verilog: {len(cells)} cells written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
