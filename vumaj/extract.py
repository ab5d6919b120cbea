# Extraction through signoff

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/vumaj.toml"


class ExtractError(Exception):
    pass


def extract(names, config=CONFIG, root=ROOT):
    """Run signoff extract from root for the cells and return each netlist, build/extracted/NAME.spice under root.

    signoff reads the configuration's relative paths from root and writes its netlists and work folders there,
    so a run folder of its own as root needs a configuration with absolute paths.
    """
    names = list(names)
    if not names:
        return {}
    command = ["signoff", "extract", str(config), *names]
    try:
        process = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise ExtractError("signoff is not on the path") from None
    output = (process.stdout + process.stderr).strip()
    if process.returncode != 0:
        raise ExtractError(f"{' '.join(command)} exited with {process.returncode}: {output[-2000:]}")
    netlists = {}
    for name in names:
        path = Path(root) / "build" / "extracted" / f"{name}.spice"
        if not path.is_file():
            raise ExtractError(f"{' '.join(command)} wrote no {path}")
        netlists[name] = path
    return netlists


def ports(netlist, name):
    """The port order of the subcircuit NAME in a netlist."""
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise ExtractError(f"{netlist}: no .subckt {name}")


# Wiring capacitors

VALUE = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpfa])?", re.I)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}

# Nodes of each element kind that a netlist may hold; an X line's nodes run up to its subcircuit name
NODE_COUNTS = {"c": 2, "r": 2, "d": 2, "m": 4}


@dataclass
class Element:
    kind: str
    name: str
    nodes: list
    rows: list
    model: str = ""
    value: float = 0.0
    params: bool = False


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)

    def nets(self):
        return set(self.ports) | {node for element in self.elements for node in element.nodes}


def spice_value(text):
    """A SPICE number such as 1.36197e-15 or 57f."""
    match = VALUE.fullmatch(text)
    if not match:
        return None
    scale = SCALES[match[3].lower()] if match[3] else 1.0
    return float(text[:match.start(3)] if match[3] else text) * scale


def element(fields, rows, where):
    """One element line with its continuations joined, its names folded to lower case as ngspice does."""
    kind = fields[0][0].lower()
    if kind == "x":
        first = next((index for index, word in enumerate(fields) if "=" in word), len(fields))
        named = fields[1:first]
        if len(named) < 2 or not all("=" in word for word in fields[first:]):
            raise ExtractError(f"{where}: cannot read the instance {' '.join(fields)!r}")
        return Element(kind, fields[0], [node.lower() for node in named[:-1]], rows, model=named[-1],
                       params=first < len(fields))
    if kind == "c":
        found = spice_value(fields[3]) if len(fields) == 4 else None
        if found is None:
            raise ExtractError(f"{where}: cannot read the capacitor {' '.join(fields)!r}, which must be "
                               "NAME NODE NODE VALUE")
        if fields[1].lower() == fields[2].lower():
            raise ExtractError(f"{where}: the capacitor {fields[0]} has both ends on {fields[1]}")
        return Element(kind, fields[0], [fields[1].lower(), fields[2].lower()], rows, value=found)
    if kind in NODE_COUNTS:
        count = NODE_COUNTS[kind]
        if len(fields) < count + 2:
            raise ExtractError(f"{where}: cannot read the element {' '.join(fields)!r}")
        return Element(kind, fields[0], [node.lower() for node in fields[1:count + 1]], rows,
                       model=fields[count + 1])
    raise ExtractError(f"{where}: element {fields[0]} is of a kind that an extracted netlist does not hold")


def read_netlist(netlist):
    """The physical lines of a netlist and its subcircuits; a line that cannot be read stops."""
    path = Path(netlist)
    if not path.is_file():
        raise ExtractError(f"{path}: netlist not found")
    try:
        text = path.read_bytes().decode("ascii")
    except UnicodeDecodeError:
        raise ExtractError(f"{path}: holds bytes that are not ASCII") from None
    rows = text.split("\n")
    subcircuits, current, pending = [], None, None

    def close():
        if pending:
            fields, numbers = pending
            current.elements.append(element(fields, numbers, f"{path}:{numbers[0] + 1}"))

    for number, row in enumerate(rows):
        words = row.split()
        where = f"{path}:{number + 1}"
        if not words or words[0].startswith("*"):
            if pending:
                close()
                pending = None
            continue

        # Continuation of the element line just above
        if words[0].startswith("+"):
            words = ([words[0][1:]] if words[0] != "+" else []) + words[1:]
            if pending is None or pending[0][0][0].lower() == "c":
                raise ExtractError(f"{where}: a continuation line that does not follow an element line other than "
                                   "a capacitor")
            pending[0].extend(words)
            pending[1].append(number)
            continue
        if pending:
            close()
            pending = None
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ExtractError(f"{where}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise ExtractError(f"{where}: .subckt without a name")
            current = Subcircuit(words[1], [port.lower() for port in words[2:]])
            continue
        if keyword == ".ends":
            if current is None:
                raise ExtractError(f"{where}: .ends without .subckt")
            subcircuits.append(current)
            current = None
            continue
        if keyword == ".end" and current is None:
            continue
        if keyword.startswith("."):
            raise ExtractError(f"{where}: {words[0]} is not read here, so what it brings in cannot be checked")
        if current is None:
            raise ExtractError(f"{where}: element {words[0]} lies outside every subcircuit")
        pending = (words, [number])
    if pending:
        close()
    if current is not None:
        raise ExtractError(f"{path}: .subckt {current.name} has no .ends")
    if not subcircuits:
        raise ExtractError(f"{path}: holds no .subckt")
    return rows, subcircuits


def strip_wiring(netlist, folder):
    """A copy of a netlist under folder, same file name, with every capacitor of its subcircuits removed.

    Every other line is kept byte for byte below a new title line.
    """
    path = Path(netlist)
    rows, subcircuits = read_netlist(path)
    out = Path(folder) / path.name
    if out.resolve() == path.resolve():
        raise ExtractError(f"{path}: the copy without wiring would overwrite it")
    dropped = {number for subcircuit in subcircuits for item in subcircuit.elements if item.kind == "c"
               for number in item.rows}
    kept = [row for number, row in enumerate(rows) if number not in dropped]
    title = f"* {path.name} with its wiring capacitors removed, written by vumaj/extract.py"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_bytes("\n".join([title] + kept).encode("ascii"))
    return out


def wiring(netlists, name, net):
    """Capacitance in fF of every capacitor with one end on NET of subcircuit NAME, through its instances.

    An instance of a subcircuit that one of the netlists defines adds the capacitors on each of its ports
    that lies on the net, in that subcircuit. A capacitor between two nets counts for each of them.
    """
    defined = {}
    for netlist in netlists:
        for subcircuit in read_netlist(netlist)[1]:
            if subcircuit.name.lower() in defined:
                raise ExtractError(f"{netlist}: defines {subcircuit.name} again")
            defined[subcircuit.name.lower()] = subcircuit
    top = defined.get(name.lower())
    if top is None:
        raise ExtractError(f"no .subckt {name} in {', '.join(map(str, netlists))}")
    if net.lower() not in top.nets():
        raise ExtractError(f"{name} has no net {net}")

    def load(subcircuit, nets, chain):
        total = 0.0
        for item in subcircuit.elements:
            if item.kind == "r":
                raise ExtractError(f"{subcircuit.name}: resistor {item.name} splits a net, so its capacitors "
                                   "cannot be summed by name")
            if item.kind == "c":
                if (item.nodes[0] in nets) != (item.nodes[1] in nets):
                    total += item.value
            elif item.kind == "x" and item.model.lower() in defined:
                inner = defined[item.model.lower()]
                if inner.name in chain:
                    raise ExtractError(f"{subcircuit.name}: {item.name} instantiates {item.model} within itself")
                if len(item.nodes) != len(inner.ports):
                    raise ExtractError(f"{subcircuit.name}: {item.name} gives {len(item.nodes)} nodes to "
                                       f"{item.model}, which has {len(inner.ports)} ports")
                ports = {port for port, node in zip(inner.ports, item.nodes) if node in nets}
                if ports:
                    total += load(inner, ports, chain + [inner.name])
            elif item.kind == "x" and not item.params:
                raise ExtractError(f"{subcircuit.name}: no netlist defines {item.model}, which {item.name} "
                                   "instantiates")
        return total

    return load(top, {net.lower()}, [top.name]) * 1e15
