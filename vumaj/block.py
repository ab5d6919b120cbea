# Routed showcase block

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from vumaj import cells
from vumaj import template as row_template
from vumaj.build import Stage

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "blocks" / "showcase" / "config.mk"
OUT = ROOT / "build" / "blocks" / "showcase"
PLATFORM = ROOT / "build" / "blocks" / "platform" / "ihp-sg13g2"
EARLY = "build/views/early/"
GLOB = re.compile(r"[*?\[%]|\$\(wildcard")
ASSIGNMENT = re.compile(r"^\s*(?:export\s+|override\s+)*([A-Za-z_][A-Za-z0-9_]*)\s*(?:\?|:|::|\+)?=\s*(.*)$")
FLOW_STEPS = re.compile(r"^(Running |Elapsed time|\[ERROR|Error|make: \*\*\*)")
TEMPLATE = ROOT / "template" / "sg13g2.json"

# Junction rows
HIERARCHY = "junctions"
SEGMENT = 3
SEEDS = 8
ROW_KINDS = ("N", "FS")
ORIENTS = {("N", False): "N", ("N", True): "FN", ("FS", False): "FS", ("FS", True): "S"}
ODB_ORIENTS = {"N": "R0", "FN": "MY", "FS": "MX", "S": "R180"}
COMPONENT = re.compile(r"^\s*-\s+(\S+)\s+(\S+)\s.*?\+\s+(PLACED|FIXED|FIRM)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)")
DEF_ROW = re.compile(r"^\s*ROW\s+(\S+)\s+\S+\s+(-?\d+)\s+(-?\d+)\s+(\w+)\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)", re.M)


class BlockError(Exception):
    pass


def assignments(config):
    """Each variable assignment of a make file as (line number, name, value), continuation lines joined."""
    config = Path(config)
    try:
        text = config.read_text()
    except OSError as error:
        raise BlockError(f"{cells.shown(config)}: cannot be read ({error.strerror})") from error
    found, pending, start = [], "", 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0]
        if not pending:
            start = number
        if line.rstrip().endswith("\\"):
            pending += line.rstrip()[:-1] + " "
            continue
        line, pending = pending + line, ""
        match = ASSIGNMENT.match(line)
        if match:
            found.append((start, match[1], match[2].strip()))
    return found


def liberty_files(config):
    """The Liberty files that a flow configuration names, each by its own path.

    Every assignment that holds a Liberty file or has LIB in its name is read.
    A pattern is refused, because it can take in files that no flow may read,
    and so is any early file, which serves read_liberty -min alone.
    """
    named = []
    for number, name, value in assignments(config):
        words = value.split()
        if "LIB" not in name.upper() and not any(".lib" in word for word in words):
            continue
        where = f"{cells.shown(config)}:{number}: {name}"
        if GLOB.search(value):
            raise BlockError(f"{where} names Liberty files by a pattern ({value}); name each file")
        for word in words:
            path = word.removeprefix(str(ROOT) + "/")
            if path.startswith(EARLY) or "/early/" in path or "_early" in path:
                raise BlockError(f"{where} names the early Liberty file {word}, which a flow must not read")
            if path.endswith(".lib"):
                if "$" in path:
                    raise BlockError(f"{where} names {word} through a make variable; give its path")
                named.append(path)
    if not named:
        raise BlockError(f"{cells.shown(config)} names no Liberty file")
    return named


def variable(config, name):
    """The one value of a plain variable in a flow configuration."""
    values = [value for _, found, value in assignments(config) if found == name]
    if len(values) != 1 or not values[0] or "$" in values[0]:
        raise BlockError(f"{cells.shown(config)}: {name} must be set once to a path")
    return values[0]


def source(path, hint):
    found = ROOT / path
    if not found.is_file():
        raise BlockError(f"{cells.shown(found)} is missing; {hint}")
    return found


@dataclass(frozen=True)
class RowCell:
    name: str
    sites: int
    inputs: tuple
    outputs: tuple


@dataclass(frozen=True)
class Floor:
    rows: int
    sites: int
    period: int = 1

    def kind(self, row):
        """The orientation of a row: the floorplan starts with an N row and alternates."""
        return ROW_KINDS[row % 2]


@dataclass(frozen=True)
class Junction:
    name: str
    cell: str
    row: int
    site: int
    kind: str
    mirrored: bool

    @property
    def orient(self):
        return ORIENTS[(self.kind, self.mirrored)]


def row_cells(names=None, library=None):
    """The library's row cells as the block sees them, every one or those named."""
    library = cells.library() if library is None else library
    known = {cell.name: cell for cell in library}
    names = sorted(known) if names is None else list(names)
    found = []
    for name in names:
        if name not in known:
            raise BlockError(f"{name} is no cell of the library ({', '.join(sorted(known))})")
        family = known[name].family
        sites = known[name].sites if hasattr(family, "sites") or hasattr(family, "SITES") else None
        if isinstance(sites, bool) or not isinstance(sites, int) or sites < 1:
            raise BlockError(f"{name}: its family gives no width in sites (SITES = {sites!r})")
        found.append(RowCell(name, sites, tuple(family.INPUTS), tuple(family.OUTPUTS)))
    return found


def floor(config, template=TEMPLATE):
    """The rows of the core that a flow configuration sets, snapped to the site as the floorplan does."""
    values = {name: value for _, name, value in assignments(config) if name == "CORE_AREA"}
    if "CORE_AREA" not in values:
        raise BlockError(f"{cells.shown(config)} sets no CORE_AREA")
    try:
        core = [float(word) for word in values["CORE_AREA"].split()]
        measured = row_template.load(template)
        width, height = float(measured["site"]["width"]), float(measured["site"]["height"])
        pitch = round(float(measured["tracks"]["Metal1"]["y_pitch"]) * 1000)
    except (row_template.TemplateError, ValueError, TypeError, KeyError) as error:
        raise BlockError(f"{cells.shown(config)}: CORE_AREA or the site and tracks of {cells.shown(template)} "
                         f"cannot be read ({error})") from error
    if len(core) != 4:
        raise BlockError(f"{cells.shown(config)}: CORE_AREA must hold four numbers, not {values['CORE_AREA']!r}")

    # Snap the lower corner up to the site grid
    left = math.ceil(round(core[0] / width, 6)) * width
    bottom = math.ceil(round(core[1] / height, 6)) * height
    sites = math.floor(round((core[2] - left) / width, 6))
    rows = math.floor(round((core[3] - bottom) / height, 6))
    if sites < 1 or rows < 2:
        raise BlockError(f"{cells.shown(config)}: CORE_AREA {values['CORE_AREA']} holds less than two rows")
    if pitch < 1:
        raise BlockError(f"{cells.shown(template)}: the Metal1 track pitch is {pitch} nm")

    # Count the rows after which the Metal1 tracks repeat
    period = pitch // math.gcd(round(height * 1000), pitch)
    return Floor(rows, sites, period)


def circuit(symbols):
    """An Eulerian circuit of the complete directed graph with loops, so every ordered pair follows once."""
    unused = {symbol: list(reversed(symbols)) for symbol in symbols}
    stack, walk = [symbols[0]], []
    while stack:
        here = stack[-1]
        if unused[here]:
            stack.append(unused[here].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    return walk


def split(sequence, widths, room):
    """Cut a sequence into the fewest runs of at most room sites, as even as they come.

    Each run after the first starts again with the symbol that ended the one before, so no pair is lost.
    """
    def greedy(limit):
        runs, run, used = [], [sequence[0]], widths[sequence[0]]
        for symbol in sequence[1:]:
            if used + widths[symbol] > limit:
                runs.append(run)
                run, used = [run[-1]], widths[run[-1]]
            run.append(symbol)
            used += widths[symbol]
        runs.append(run)
        return runs

    least = len(greedy(room))
    total = sum(widths[symbol] for symbol in sequence)
    widest = max(widths.values())
    for limit in range(max(math.ceil(total / least), 2 * widest), room):
        if len(runs := greedy(limit)) == least:
            return runs
    return greedy(room)


def spread(count, candidates, period=1):
    """count rows taken evenly from the candidates, one track period apart where there are enough.

    Rows that lie whole track periods apart give their cells the same pin access, so the router
    computes it once for them.
    """
    for residue in sorted({row % period for row in candidates}):
        aligned = [row for row in candidates if row % period == residue]
        if len(aligned) >= count:
            candidates = aligned
            break
    return [candidates[(2 * index + 1) * len(candidates) // (2 * count)] for index in range(count)]


def plan(used, core):
    """Fixed junction instances, so every ordered pair of (cell, mirrored) abuts in N rows and in FS rows."""
    if not used:
        raise BlockError("no row cell to place")
    widths = {}
    for cell in used:
        if cell.sites > core.sites:
            raise BlockError(f"{cell.name} is {cell.sites} sites wide, wider than a row of {core.sites} sites")
        widths[(cell.name, False)] = widths[(cell.name, True)] = cell.sites
    widest = max(used, key=lambda cell: cell.sites)
    if 2 * widest.sites > core.sites:
        raise BlockError(f"{widest.name} is {widest.sites} sites wide, so two do not fit a row of {core.sites} sites")
    symbols = [(cell.name, mirrored) for cell in used for mirrored in (False, True)]

    # Cut one circuit into runs for each row orientation
    placed = []
    for kind in ROW_KINDS:
        runs = split(circuit(symbols), widths, core.sites)
        candidates = [row for row in range(core.rows) if core.kind(row) == kind]
        if len(runs) > len(candidates):
            raise BlockError(f"the junctions need {len(runs)} {kind} rows, the core has {len(candidates)}")
        for row, run in zip(spread(len(runs), candidates, core.period), runs):
            site = (core.sites - sum(widths[symbol] for symbol in run)) // 2
            for index, (name, mirrored) in enumerate(run):
                placed.append(Junction(f"row{row:02d}_{index:02d}", name, row, site, kind, mirrored))
                site += widths[(name, mirrored)]
    return placed


def wanted(used):
    """Every (row kind, left symbol, right symbol) that the block must hold."""
    symbols = [(cell.name, mirrored) for cell in used for mirrored in (False, True)]
    return {(kind, left, right) for kind in ROW_KINDS for left in symbols for right in symbols}


def abutments(placed, widths):
    """Each (row kind, left symbol, right symbol) of instances that touch in a row."""
    rows = {}
    for item in placed:
        rows.setdefault((item.row, item.kind), []).append(item)
    found = set()
    for (_, kind), items in rows.items():
        items.sort(key=lambda item: item.site)
        for left, right in zip(items, items[1:]):
            if left.site + widths[left.cell] == right.site:
                found.add((kind, (left.cell, left.mirrored), (right.cell, right.mirrored)))
    return found


def segments(placed):
    """The runs cut into chains of at most SEGMENT instances, in row order."""
    runs = {}
    for item in placed:
        runs.setdefault(item.row, []).append(item)
    found = []
    for row in sorted(runs):
        items = sorted(runs[row], key=lambda item: item.site)
        found.extend(items[start:start + SEGMENT] for start in range(0, len(items), SEGMENT))
    return found


def junction_verilog(placed, used):
    """The junction module: each row run chained in segments between registers.

    In a segment the outputs of an instance drive the first inputs of the next. Every other output is
    captured and leaves the module, and every other input reads a captured bit of the two segments
    before or a registered seed, so each instance lies on a register-to-register path.
    """
    known = {cell.name: cell for cell in used}
    chains = segments(placed)

    # Name the net on every output
    nets, captured, bits, links = {}, [], [], 0
    for chain in chains:
        first = len(captured)
        for position, item in enumerate(chain):
            cell = known[item.cell]
            following = known[chain[position + 1].cell] if position + 1 < len(chain) else None
            passed = min(len(cell.outputs), len(following.inputs)) if following else 0
            for index, output in enumerate(cell.outputs):
                if index < passed:
                    nets[(item.name, output)] = f"link[{links}]"
                    links += 1
                else:
                    nets[(item.name, output)] = f"captured[{len(captured)}]"
                    captured.append(item.name)
        bits.append(range(first, len(captured)))

    # Connect every instance
    body = []
    for number, chain in enumerate(chains):
        sources = [f"results[{bit}]" for bit in bits[number - 1]] + [f"seeds[{number % SEEDS}]"]
        sources += [f"results[{bit}]" for bit in bits[number - 2]] + [f"seeds[{(number + SEEDS // 2) % SEEDS}]"]
        turn = 0
        body.append(f"  // Segment {number}, row {chain[0].row}")
        for position, item in enumerate(chain):
            cell = known[item.cell]
            pins = {output: nets[(item.name, output)] for output in cell.outputs}
            if position:
                previous = chain[position - 1]
                for output, pin in zip(known[previous.cell].outputs, cell.inputs):
                    pins[pin] = nets[(previous.name, output)]
            for pin in cell.inputs:
                if pin not in pins:
                    pins[pin] = sources[turn % len(sources)]
                    turn += 1
            ports = ", ".join(f".{pin}({pins[pin]})" for pin in (*cell.inputs, *cell.outputs))
            body.append(f"  {item.cell} {item.name} ({ports});")
        body.append("")

    results = len(captured)
    return "\n".join([
        "// Generated by vumaj/block.py from the cell library for the showcase block; do not edit",
        "",
        f"`define SHOWCASE_JUNCTION_SEEDS {SEEDS}",
        f"`define SHOWCASE_JUNCTION_RESULTS {results}",
        "",
        "module showcase_junctions (clk, rst_n, seeds_in, results);",
        "",
        "  input clk, rst_n;",
        f"  input [{SEEDS - 1}:0] seeds_in;",
        f"  output reg [{results - 1}:0] results;",
        "",
        f"  reg [{SEEDS - 1}:0] seeds;",
        f"  wire [{results - 1}:0] captured;",
        f"  wire [{max(links, 1) - 1}:0] link;",
        "",
        "  // Launch the seeds and capture every segment",
        "  always @(posedge clk or negedge rst_n)",
        "    if (!rst_n) begin",
        f"      seeds <= {SEEDS}'b0;",
        f"      results <= {results}'b0;",
        "    end else begin",
        "      seeds <= seeds_in;",
        "      results <= captured;",
        "    end",
        "",
        *body,
        "endmodule",
        "",
    ])


def junction_tcl(placed, used, core):
    """A floorplan hook that places every junction instance on its row and site, fixed."""
    widths = {cell.name: cell.sites for cell in used}
    lines = [
        "# Generated by vumaj/block.py from the cell library for the showcase block; do not edit",
        "",
        "# Sort the rows from the bottom",
        "# The flow sources this file inside a procedure, so the rows go in a global variable.",
        "set ::vumaj_rows [lsort -integer -index 0 [lmap row [[ord::get_db_block] getRows] "
        "{list [lindex [$row getOrigin] 1] $row}]]",
        f"if {{[llength $::vumaj_rows] != {core.rows}}} {{",
        f"  error \"junctions: the floorplan has [llength $::vumaj_rows] rows, the plan {core.rows}\"",
        "}",
        "",
        "proc vumaj_place {name master row site orient row_orient width} {",
        "  set inst [[ord::get_db_block] findInst $name]",
        "  if {$inst == \"NULL\"} {",
        "    error \"junctions: the netlist has no instance $name\"",
        "  }",
        "  if {[[$inst getMaster] getName] != $master} {",
        "    error \"junctions: $name is a [[$inst getMaster] getName], the plan has $master\"",
        "  }",
        "  set found [lindex $::vumaj_rows $row 1]",
        "  if {[$found getOrient] != $row_orient || [$found getSiteCount] < $site + $width} {",
        "    error \"junctions: row $row is [$found getOrient] with [$found getSiteCount] sites, "
        "$name needs $row_orient and [expr {$site + $width}]\"",
        "  }",
        "  set origin [$found getOrigin]",
        "  $inst setOrient $orient",
        "  $inst setLocation [expr {[lindex $origin 0] + $site * [$found getSpacing]}] [lindex $origin 1]",
        "  $inst setPlacementStatus FIRM",
        "}",
        "",
        "# Place the junction rows",
    ]
    for item in placed:
        lines.append(f"vumaj_place {HIERARCHY}_{item.name} {item.cell} {item.row} {item.site} "
                     f"{ODB_ORIENTS[item.orient]} {ODB_ORIENTS[item.kind]} {widths[item.cell]}")
    lines.append(f"puts \"junctions: {len(placed)} instances placed and fixed\"")
    return "\n".join(lines) + "\n"


def write_junctions(config, used=None):
    """Write the junction module and its placement hook under build/ and return the plan."""
    used = row_cells() if used is None else used
    core = floor(config)
    placed = plan(used, core)
    widths = {cell.name: cell.sites for cell in used}
    missing = wanted(used) - abutments(placed, widths)
    if missing:
        raise BlockError(f"the junction plan misses {len(missing)} pairs, {sorted(missing)[0]} first")
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "junctions.v").write_text(junction_verilog(placed, used))
    (OUT / "junctions.tcl").write_text(junction_tcl(placed, used, core))
    rows = sorted({item.row for item in placed})
    print(f"  {len(placed)} junction instances in rows {', '.join(map(str, rows))} of {core.rows}, "
          f"{len(wanted(used))} ordered pairs")
    for name in ("junctions.v", "junctions.tcl"):
        print(f"  {cells.shown(OUT / name)}")
    return placed


def read_def(path):
    """Rows and components of a DEF file: (rows by y, components by name)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockError(f"{cells.shown(path)}: cannot be read ({error.strerror})") from error
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    rows = {}
    for match in DEF_ROW.finditer(text):
        rows[int(match[3])] = (int(match[2]), match[4], int(match[5]), int(match[6]))
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not units or not rows or not section:
        raise BlockError(f"{cells.shown(path)}: no units, rows or components")
    components = {}
    for line in section[2].split(";"):
        line = " ".join(line.split())
        if not line:
            continue
        match = COMPONENT.match(line)
        if not match:
            raise BlockError(f"{cells.shown(path)}: cannot read the component {line[:80]!r}")
        components[match[1]] = (match[2], match[3], int(match[4]), int(match[5]), match[6])
    if len(components) != int(section[1]):
        raise BlockError(f"{cells.shown(path)}: {len(components)} components read, the file gives {section[1]}")
    return rows, components


def check_junctions(def_path, placed, used):
    """Require each junction instance where the plan put it and every pair abutting in the routed block."""
    rows, components = read_def(def_path)
    bottoms = sorted(rows)
    widths = {cell.name: cell.sites for cell in used}
    for item in placed:
        name = f"{HIERARCHY}_{item.name}"
        if name not in components:
            raise BlockError(f"{cells.shown(def_path)} has no {name}")
        master, status, x, y, orient = components[name]
        left, row_orient, _, step = rows[bottoms[item.row]]
        want = (item.cell, "FIXED", left + item.site * step, bottoms[item.row], item.orient)
        if row_orient != item.kind:
            raise BlockError(f"{cells.shown(def_path)}: row {item.row} is {row_orient}, the plan has {item.kind}")
        if (master, status, x, y, orient) != want:
            raise BlockError(f"{cells.shown(def_path)}: {name} is {master} {status} at ({x} {y}) {orient}, "
                             f"the plan has {' '.join(map(str, want))}")

    # Read back every abutment of library cells in the rows
    found = []
    for name, (master, _, x, y, orient) in components.items():
        if master in widths and y in rows:
            left, _, _, step = rows[y]
            kind = "N" if orient in ("N", "FN") else "FS"
            found.append(Junction(name, master, bottoms.index(y), (x - left) // step, kind, orient in ("FN", "S")))
    missing = wanted(used) - abutments(found, widths)
    if missing:
        shown = ", ".join(f"{kind} {left[0]}{'/mirrored' * left[1]} {right[0]}{'/mirrored' * right[1]}"
                          for kind, left, right in sorted(missing)[:4])
        raise BlockError(f"{cells.shown(def_path)}: {len(missing)} junctions are missing ({shown})")
    print(f"  {len(wanted(used))} ordered pairs abut in the routed block")


def make_platform(config):
    """Copy the kit's platform and add the vumaj LEF, Liberty and GDS."""
    kit = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "ihp-sg13g2"
    if not os.environ.get("FLOW_HOME") or not (kit / "config.mk").is_file():
        raise BlockError(f"no ihp-sg13g2 platform under FLOW_HOME ({os.environ.get('FLOW_HOME', 'unset')})")
    lef = source(variable(config, "VUMAJ_LEF"), "run make first")
    libraries = [source(path, "the characteriser writes it") for path in liberty_files(config)]
    library = cells.library()
    layouts = [source(f"build/gds/{cell.name}.gds", "run make first") for cell in library]

    # Copy the kit platform
    shutil.rmtree(PLATFORM, ignore_errors=True)
    shutil.copytree(kit, PLATFORM, symlinks=True)

    # Add the vumaj views
    shutil.copyfile(lef, PLATFORM / "lef" / lef.name)
    for path in libraries:
        shutil.copyfile(path, PLATFORM / "lib" / path.name)
    (PLATFORM / "gds" / "vumaj").mkdir()
    for path in layouts:
        shutil.copyfile(path, PLATFORM / "gds" / "vumaj" / path.name)
    for path in [lef, *libraries, *layouts]:
        print(f"  {cells.shown(path)}")
    return [cell.name for cell in library]


def cores():
    result = subprocess.run(["nproc"], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip().isdigit():
        raise BlockError(f"nproc failed: {result.stderr.strip()}")
    return int(result.stdout)


def run_flow(config, count):
    """Run the flow to the final GDS, with its whole output in the log and its steps on screen."""
    flow_home = os.environ["FLOW_HOME"]
    work = OUT / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = OUT / "flow.log"

    # Keep TMPDIR short, because yosys-abc hangs on a long one
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={Path(config).resolve()}",
               f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", f"VUMAJ_ROOT={ROOT}", f"NUM_CORES={count}", "finish"]
    print(f"  $ {' '.join(command)}", flush=True)
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=work, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            output.write(line)
            if FLOW_STEPS.match(line):
                print(f"  {line}", end="", flush=True)
        status = process.wait()
    if status != 0:
        raise BlockError(f"the flow failed with exit {status}; see {cells.shown(log)}")
    return work


def libraries_read(work):
    """Every Liberty file that the flow's logs name: OpenROAD's read_liberty, Yosys and ABC."""
    read = set()
    for log in sorted((work / "logs").rglob("*.log")):
        read.update(re.findall(r"(\S+\.lib)(?=\s|$)", log.read_text(errors="replace"), re.M))
    return read


def check_libraries(work, config):
    """Require the flow to have read each named Liberty file from the platform copy, and no other of vumaj."""
    wanted = {str(PLATFORM / "lib" / Path(path).name) for path in liberty_files(config)}
    read = {path for path in libraries_read(work) if "vumaj" in Path(path).name}
    print(f"  read {', '.join(sorted(Path(path).name for path in read)) or 'no vumaj Liberty'}")
    if missing := wanted - read:
        raise BlockError(f"the flow did not read {', '.join(sorted(missing))}")
    if extra := read - wanted:
        raise BlockError(f"the flow read Liberty files that the configuration does not name: {', '.join(sorted(extra))}")


def collect(results, used):
    """Copy the final database and GDS next to the flow and check that every cell was placed."""
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise BlockError(f"the flow wrote no {cells.shown(results / name)}")
        shutil.copyfile(results / name, OUT / name)
        print(f"  {cells.shown(OUT / name)}")
    if not (results / "6_final.v").is_file():
        raise BlockError(f"the flow wrote no {cells.shown(results / '6_final.v')}")
    netlist = (results / "6_final.v").read_text()
    for name in used:
        count = len(re.findall(rf"^\s*{name}\s", netlist, re.M))
        print(f"  {name}: {count} instances")
        if not count:
            raise BlockError(f"the routed netlist has no {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place and route the showcase block with the vumaj cells.")
    parser.add_argument("--config", default=str(CONFIG), help="flow configuration (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        with Stage("block", 1, "flow"):
            OUT.mkdir(parents=True, exist_ok=True)
            for name in ("6_final.odb", "6_final.gds"):
                (OUT / name).unlink(missing_ok=True)
            used = make_platform(args.config)
            row_cells_used = row_cells(used)
            placed = write_junctions(args.config, row_cells_used)
            count = cores()
            print(f"  {count} cores", flush=True)
            work = run_flow(args.config, count)
            check_libraries(work, args.config)
            results = work / "results" / "ihp-sg13g2" / "showcase" / "base"
            collect(results, used)
            check_junctions(results / "6_final.def", placed, row_cells_used)
    except BlockError as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
