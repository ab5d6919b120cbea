# Sizing loop

import argparse
import contextlib
import csv
import dataclasses
import fcntl
import itertools
import json
import math
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from vumaj import cells, compare, extract, files, layout, lef, logic, ripple, schematic, scoring, sim
from vumaj.layout import kdb

ROOT = Path(__file__).resolve().parent.parent
RUN_DIR = ROOT / "build" / "size"
LIMITS = "signoff/vumaj.limits.toml"
MAX_CANDIDATES = 64
CORNER = "typ_1p20V_25C"
CHECKS = ("drc", "lvs")


class SizingError(Exception):
    pass


@dataclass
class Candidate:
    index: int
    name: str
    sizes: dict
    folder: Path
    status: str = "new"            # scored, infeasible or dropped
    reason: str = ""
    sites: int | None = None
    delay_ps: float = math.nan
    energy_fJ: float = math.nan
    area_um2: float = math.nan
    schematic_delay_ps: float = math.nan
    capacitance_fF: dict = field(default_factory=dict)
    arcs: list = field(default_factory=list)
    schematic_arcs: list = field(default_factory=list)
    checks: str = ""               # clean, or the DRC rules and LVS items that failed
    parts: dict = field(default_factory=dict)
    seconds: float = 0.0

    @property
    def config(self):
        return self.folder / "size.toml"


def objectives(candidate):
    """The three scores that the front and the choice compare."""
    return (candidate.delay_ps, candidate.energy_fJ, candidate.area_um2)


def dominates(first, second):
    """First is no worse than second in every score and better in one."""
    a, b = objectives(first), objectives(second)
    return all(x <= y for x, y in zip(a, b)) and any(x < y for x, y in zip(a, b))


def pareto(candidates):
    """The candidates that no other beats in all three scores, in their grid order."""
    return [candidate for candidate in candidates
            if not any(dominates(other, candidate) for other in candidates if other is not candidate)]


SCORES = ("delay_ps", "energy_fJ", "area_um2")


def choose(front, terms=SCORES):
    """The point of the front with the least product of the terms, by default delay, energy and area."""
    if not front:
        raise SizingError("the front is empty, so no size can be chosen")
    choice_words(terms, "sizing choice")
    return min(front, key=lambda candidate: math.prod(
        value for score, value in zip(SCORES, objectives(candidate)) if score in terms))


def positive(value):
    """A finite number above zero, and not a truth value."""
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def whole(value):
    """A whole number of 1 or more, and not a truth value."""
    return not isinstance(value, bool) and isinstance(value, int) and value >= 1


def choose_under_bound(front, bound_fJ):
    """The front point with the least delay score among those whose energy is at most the bound.

    A tie in delay goes to the lesser energy, then to the lower candidate index.
    """
    if not positive(bound_fJ):
        raise SizingError(f"the energy bound {bound_fJ!r} is not a positive number of fJ")
    if not front:
        raise SizingError("the front is empty, so no size can be chosen")
    under = [candidate for candidate in front if candidate.energy_fJ <= bound_fJ]
    if not under:
        least = min(front, key=lambda candidate: (candidate.energy_fJ, candidate.index))
        raise SizingError(f"no front point draws at most the bound of {bound_fJ:.6g} fJ, the composite's extracted "
                          f"energy; the least energy found is {least.energy_fJ:.6g} fJ ({least.name})")
    return min(under, key=lambda candidate: (candidate.delay_ps, candidate.energy_fJ, candidate.index))


def read_table(path, table):
    """One table of a TOML file, refused when the file cannot be read or lacks the table."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: cannot be read ({error})") from None
    if not isinstance(data.get(table), dict):
        raise SizingError(f"{path}: has no [{table}] table")
    return data[table]


def read_grid(path):
    """A grid from a TOML file with a [grid] table of symbol lists."""
    return read_table(path, "grid")


def points(grid, symbols, where):
    """Every size point of the grid in a fixed order, the first symbol slowest."""
    missing = [symbol for symbol in symbols if symbol not in grid]
    unknown = [symbol for symbol in grid if symbol not in symbols]
    if missing or unknown:
        raise SizingError(f"{where}: the grid must give exactly the symbols {', '.join(symbols)} "
                          f"(missing {', '.join(missing) or 'none'}, unknown {', '.join(unknown) or 'none'})")
    for symbol in symbols:
        values = grid[symbol]
        if not isinstance(values, list) or not values:
            raise SizingError(f"{where}: grid values of {symbol} are not a list")
        for value in values:
            if cells.is_fingers(symbol):
                problem = cells.finger_problem(value)
                if problem:
                    raise SizingError(f"{where}: finger count {symbol} = {value!r} {problem}")
            elif not (isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0):
                raise SizingError(f"{where}: grid value {symbol} = {value!r} is not a positive number")
    count = math.prod(len(grid[symbol]) for symbol in symbols)
    if count > MAX_CANDIDATES:
        raise SizingError(f"{where}: the grid has {count} candidates, more than {MAX_CANDIDATES}")
    return [dict(zip(symbols, values)) for values in itertools.product(*(grid[symbol] for symbol in symbols))]


def config_text(name, folder, library=True):
    """A signoff configuration run from its own folder, so every path in it is absolute."""
    folder = Path(folder).resolve()
    lines = [f"# Sizing configuration {name}, written by vumaj/sizing.py",
             f'include = "{ROOT / LIMITS}"',
             f'name = "size_{name}"',
             "",
             "[library]"]
    if library:
        lines += [f'cells = ["{name}"]',
                  f'layout = "{folder}/{{cell}}.gds"',
                  f'schematic = "{folder}/{{cell}}.spice"',
                  f'lef = ["{folder}/{{cell}}.lef"]']
    else:
        lines.append("cells = []")
    return "\n".join(lines + [""])


def boundary_area(gds, name):
    """prBoundary width times height of a drawn cell, in um2."""
    drawn = db.Layout()
    drawn.read(str(gds))
    top = drawn.cell(name)
    if top is None:
        raise SizingError(f"{gds}: no cell {name}")
    box = db.Region(top.shapes(drawn.layer(189, 4))).bbox()
    if box.empty():
        raise SizingError(f"{gds}: {name} has no prBoundary")
    return box.width() * box.height() * drawn.dbu * drawn.dbu


def site_budget(family, source):
    """The family's site budget, which its sites() and its recipe's room check share."""
    if not hasattr(family, "SITE_BUDGET"):
        raise SizingError(f"{source}: family has no SITE_BUDGET")
    budget = family.SITE_BUDGET
    if not whole(budget):
        raise SizingError(f"{source}: SITE_BUDGET = {budget!r} is not a whole number of sites")
    return budget


def choice_rule(family, source):
    """The scores that the choice takes and the energy bound that limits it, if the family names one."""
    bound = getattr(family, "ENERGY_BOUND", None)
    if bound is None:
        terms = tuple(getattr(family, "CHOICE", SCORES))
        choice_words(terms, source)
        return terms, None
    if bound != "composite":
        raise SizingError(f'{source}: ENERGY_BOUND = {bound!r} names no bound; the one known is "composite"')
    if hasattr(family, "CHOICE"):
        raise SizingError(f"{source}: the family gives both CHOICE and ENERGY_BOUND, which choose differently")
    return ("delay_ps",), bound


def check_budget(cell, candidates, budget):
    """The width of every grid point; a point over the budget is infeasible and is never drawn."""
    source = cells.shown(cell.family.SOURCE)
    for candidate in candidates:
        try:
            sites = cells.sites(cell.family, candidate.sizes)
        except kdb.LayoutError as error:
            raise SizingError(f"{candidate.name}: {source}: {error}") from None
        if not whole(sites):
            raise SizingError(f"{candidate.name}: {source} gives {sites!r} sites, not a whole number")
        candidate.sites = sites
        if sites > budget:
            infeasible(candidate, f"needs {sites} sites, over the budget of {budget}", time.monotonic())
            print(f"  {candidate.name} {shown_sizes(candidate)}: infeasible, {candidate.reason}", flush=True)
    return [candidate for candidate in candidates if candidate.status == "new"]


def shown_sizes(candidate):
    return " ".join(f"{symbol}={value}" for symbol, value in candidate.sizes.items())


def preflight(cell, candidates, folder):
    """Draw every grid point within the budget before any is scored; a finger count that cannot be wired stops
    the loop."""
    for candidate in candidates:
        try:
            layout.draw(cell, candidate.sizes, folder, candidate.name)
        except kdb.FingerError as error:
            raise SizingError(f"{candidate.name}: {error}") from None
        except (kdb.LayoutError, cells.CellError):
            continue


def scorer(family):
    """The delay score of a family: the slowest arc, or the ripple path of an adder."""
    kind = getattr(family, "SCORE", "slowest")
    if kind == "slowest":
        return scoring.score
    if kind == "ripple":
        return ripple.score
    raise SizingError(f"{cells.shown(family.SOURCE)}: unknown SCORE {kind!r}")


PARTS = ("first_carry_ps", "carry_ps", "sum_ps", "slowest_arc_ps")


def evaluate(cell, candidate, driver, corner, workers=1):
    """Draw, extract and score one candidate; a failure makes it infeasible with its reason."""
    start = time.monotonic()
    shutil.rmtree(candidate.folder, ignore_errors=True)
    candidate.folder.mkdir(parents=True)
    copy = dataclasses.replace(cell, name=candidate.name, sizes=candidate.sizes)
    try:
        schematic_path = schematic.write(copy, candidate.folder)
        gds = layout.draw(cell, candidate.sizes, candidate.folder, candidate.name)
        lef.write([copy], candidate.folder, candidate.folder / f"{candidate.name}.lef")
    except (kdb.LayoutError, cells.CellError, lef.LefError) as error:
        return infeasible(candidate, f"drawing: {error}", start)
    candidate.config.write_text(config_text(candidate.name, candidate.folder))

    # Extraction and the LVS match, in the candidate's own folder
    try:
        netlist = extract.extract([candidate.name], candidate.config.name, candidate.folder)[candidate.name]
    except extract.ExtractError as error:
        return infeasible(candidate, f"extraction: {error}", start)

    # Scores on the extracted netlist, and the schematic delay beside them
    try:
        score = scorer(cell.family)
        extracted = score(scoring.library_target(copy, netlist), corner, driver, candidate.folder / "extracted",
                          workers=workers)
        plain = score(scoring.library_target(copy, schematic_path), corner, driver, candidate.folder / "schematic",
                      workers=workers)
    except (scoring.ScoringError, sim.SimError) as error:
        return infeasible(candidate, f"simulation: {error}", start)
    candidate.delay_ps = extracted["delay_ps"]
    candidate.energy_fJ = extracted["energy_fJ"]
    candidate.capacitance_fF = extracted["capacitance_fF"]
    candidate.arcs = extracted["arcs"]
    candidate.schematic_delay_ps = plain["delay_ps"]
    candidate.schematic_arcs = plain["arcs"]
    candidate.parts = {key: extracted[key] for key in PARTS if key in extracted}
    candidate.area_um2 = boundary_area(gds, candidate.name)
    candidate.status = "scored"
    candidate.seconds = time.monotonic() - start
    return candidate


def infeasible(candidate, reason, start):
    candidate.status = "infeasible"
    candidate.reason = " ".join(reason.split())
    candidate.seconds = time.monotonic() - start
    return candidate


def judge(candidate):
    """signoff's DRC and LVS on one candidate: clean, or dropped with what failed; a run that cannot judge stops the loop."""
    out = candidate.folder / "signoff"
    log = candidate.folder / "signoff.log"
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "run", candidate.config.name, "--only", ",".join(CHECKS), "--out", str(out.resolve())]
    try:
        process = subprocess.run(command, cwd=candidate.folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SizingError("signoff is not on the path") from None
    log.write_text(process.stdout + process.stderr)
    report = out / "report.json"
    if process.returncode == 2 or not report.is_file():
        raise SizingError(f"{candidate.name}: signoff could not judge the cell (exit {process.returncode}); see {log}")
    try:
        checks = json.loads(report.read_text())["checks"]
    except (ValueError, KeyError, TypeError):
        raise SizingError(f"{candidate.name}: {report} has no checks; see {log}") from None
    failed = []
    for check in CHECKS:
        try:
            items = checks[check]["items"]
        except (KeyError, TypeError):
            raise SizingError(f"{candidate.name}: {report} has no {check} items; see {log}") from None
        if not items:
            raise SizingError(f"{candidate.name}: {report} has no {check} items; see {log}")
        unjudged = [item for item in items if item.get("status") not in ("pass", "fail")]
        if unjudged:
            raise SizingError(f"{candidate.name}: signoff could not judge {check} "
                              f"({unjudged[0].get('text', '')}); see {log}")
        failed += [(f"{check} {item['name'].split('/', 1)[-1]}", item.get("text", "")) for item in items
                   if item["status"] == "fail"]
    if failed:
        candidate.status = "dropped"
        candidate.checks = " ".join(name for name, _ in failed)
        candidate.reason = "signoff: " + ", ".join(f"{name} ({text})" if text else name for name, text in failed)
    else:
        if process.returncode != 0:
            raise SizingError(f"{candidate.name}: every item passes but signoff exited {process.returncode}; see {log}")
        candidate.checks = "clean"
    return candidate


def clean_front(candidates, workers):
    """The front after DRC and LVS on its members, dropping each that fails and recomputing until all are clean."""
    while True:
        front = pareto([candidate for candidate in candidates if candidate.status == "scored"])
        unjudged = [candidate for candidate in front if not candidate.checks]
        if not unjudged:
            return front
        sim.run_all(judge, unjudged, workers)
        for candidate in unjudged:
            print(f"  drc and lvs {candidate.name}: {candidate.checks}", flush=True)


def csv_rows(candidates, front, chosen, symbols):
    arcs = sorted({arc_key(arc) for candidate in candidates for arc in candidate.arcs})
    parts = [key for key in PARTS if any(key in candidate.parts for candidate in candidates)]
    header = (["candidate", "status"] + symbols + ["sites", "delay_ps", "schematic_delay_ps", "energy_fJ", "area_um2"]
              + parts
              + [f"cap_{pin}_fF" for pin in sorted({pin for candidate in candidates for pin in candidate.capacitance_fF})]
              + [f"delay_{key}_ps" for key in arcs] + ["front", "chosen", "checks", "reason"])
    rows = [header]
    pins = sorted({pin for candidate in candidates for pin in candidate.capacitance_fF})
    for candidate in candidates:
        by_arc = {arc_key(arc): arc["delay_ps"] for arc in candidate.arcs}
        rows.append([candidate.name, candidate.status] + [candidate.sizes[symbol] for symbol in symbols]
                    + ["" if candidate.sites is None else candidate.sites, fmt(candidate.delay_ps), fmt(candidate.schematic_delay_ps), fmt(candidate.energy_fJ),
                       fmt(candidate.area_um2)] + [fmt(candidate.parts.get(key, math.nan)) for key in parts]
                    + [fmt(candidate.capacitance_fF.get(pin, math.nan)) for pin in pins]
                    + [fmt(by_arc.get(key, math.nan)) for key in arcs]
                    + ["yes" if candidate in front else "", "yes" if candidate is chosen else "", candidate.checks,
                       candidate.reason])
    return rows


def arc_key(arc):
    state = "".join(f"{name}{level}" for name, level in arc["state"].items())
    return f"{arc['pin']}{arc['pin_edge'][0]}_{state}_{arc['output']}{arc['output_edge'][0]}"


def fmt(value):
    return "" if isinstance(value, float) and math.isnan(value) else f"{value:.6g}"


def plot(candidates, front, chosen, path, title):
    """Energy against delay of every scored candidate as SVG, the front filled and the choice ringed."""
    scored = [candidate for candidate in candidates if not math.isnan(candidate.delay_ps)]
    width, height, margin = 640, 440, 60
    delays = [candidate.delay_ps for candidate in scored]
    energies = [candidate.energy_fJ for candidate in scored]
    low_x, high_x = min(delays), max(delays)
    low_y, high_y = min(energies), max(energies)
    span_x, span_y = (high_x - low_x) or 1.0, (high_y - low_y) or 1.0

    def x(value):
        return margin + (value - low_x) / span_x * (width - 2 * margin)

    def y(value):
        return height - margin - (value - low_y) / span_y * (height - 2 * margin)

    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" '
             'font-size="12">',
             f'<text x="{width / 2}" y="24" text-anchor="middle">{title}</text>',
             f'<line x1="{margin}" y1="{height - margin}" x2="{width - margin}" y2="{height - margin}" stroke="black"/>',
             f'<line x1="{margin}" y1="{margin}" x2="{margin}" y2="{height - margin}" stroke="black"/>',
             f'<text x="{width / 2}" y="{height - 20}" text-anchor="middle">slowest arc (ps), '
             f'{low_x:.1f} to {high_x:.1f}</text>',
             f'<text x="16" y="{height / 2}" transform="rotate(-90 16 {height / 2})" text-anchor="middle">'
             f'energy (fJ), {low_y:.2f} to {high_y:.2f}</text>']
    for candidate in scored:
        fill = "black" if candidate in front else ("red" if candidate.status == "dropped" else "white")
        lines.append(f'<circle cx="{x(candidate.delay_ps):.1f}" cy="{y(candidate.energy_fJ):.1f}" r="4" '
                     f'fill="{fill}" stroke="black"><title>{candidate.name}</title></circle>')
    lines.append(f'<circle cx="{x(chosen.delay_ps):.1f}" cy="{y(chosen.energy_fJ):.1f}" r="9" fill="none" '
                 'stroke="blue" stroke-width="2"/>')
    lines.append("</svg>")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def sizes_text(cell, chosen, command, terms, budget, bound=None):
    lines = [f"# {cell.name} sizes, chosen by vumaj/sizing.py",
             "",
             "[sizes]"]
    lines += [f"{symbol} = {chosen.sizes[symbol]!r}" for symbol in cell.family.SYMBOLS]
    lines += ["",
              "[chosen]",
              f'candidate = "{chosen.name}"',
              f'command = "{command}"',
              f'commit = "{files.commit(["vumaj", "template", LIMITS, cells.shown(cell.family.SOURCE)])}"',
              "choice = [" + ", ".join(f'"{term}"' for term in terms) + "]"]
    if bound is not None:
        lines.append(f"energy_bound_fJ = {bound:.6g}")
    lines += [f"site_budget = {budget}",
              f"delay_ps = {chosen.delay_ps:.6g}",
              f"energy_fJ = {chosen.energy_fJ:.6g}",
              f"area_um2 = {chosen.area_um2:.6g}",
              f"schematic_delay_ps = {chosen.schematic_delay_ps:.6g}",
              ""]
    return "\n".join(lines)


def size(name, grid=None, cells_dir=cells.CELLS_DIR, out_dir=None, run_dir=RUN_DIR, workers=None,
         command="make size"):
    """Run the loop for one cell and write CELL.toml and CELL.front.csv; returns the candidates and the choice."""
    start = time.monotonic()
    cell = cells.cell(name, cells_dir)
    family = cell.family
    source = cells.shown(family.SOURCE)
    if grid is None:
        if not hasattr(family, "GRID"):
            raise SizingError(f"{source}: family has no GRID")
        grid = family.GRID
    budget = site_budget(family, source)
    terms, bound_kind = choice_rule(family, source)
    sizes = points(grid, list(family.SYMBOLS), source)
    workers = workers or sim.cores()
    folder = Path(run_dir) / name
    with run_lock(folder):
        return loop(cell, sizes, terms, folder, out_dir, workers, command, start, budget, bound_kind)


@contextlib.contextmanager
def run_lock(folder):
    """Hold the run folder for this run alone; a second run into the same folder stops."""
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "run.lock", "w") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise SizingError(f"{folder}: another sizing run is working in this folder") from None
        yield folder


def extract_driver(folder):
    """The driver inverter extracted into the run's own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "driver.toml"
    config.write_text(config_text("driver", folder, library=False))
    return extract.extract([scoring.DRIVER], config.name, folder)[scoring.DRIVER]


def composite_energy(cell, folder, driver, corner, workers):
    """The kit composite's energy from the candidates' own bench, its kit cells extracted in the run's folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "composite.toml"
    config.write_text(config_text("composite", folder, library=False))
    try:
        target, _ = compare.composite(cell, folder, config.name, folder)
        result = scoring.score(target, corner, driver, folder / "score", workers=workers)
    except (compare.CompareError, extract.ExtractError, scoring.ScoringError, sim.SimError) as error:
        raise SizingError(f"{cell.name}: the composite's energy bound cannot be found ({error})") from None
    return result["energy_fJ"]


def write_front(path, name, command, candidates, front, chosen, symbols):
    with open(path, "w", newline="") as stream:
        stream.write(f"# {name} candidates of the last sizing run, written by vumaj/sizing.py ({command})\n")
        csv.writer(stream, lineterminator="\n").writerows(csv_rows(candidates, front, chosen, symbols))
    return path


def loop(cell, sizes, terms, folder, out_dir, workers, command, start, budget, bound_kind=None):
    """Draw, score and judge every size point in the run folder, then write the record of the choice."""
    name = cell.name
    family = cell.family
    source = cells.shown(family.SOURCE)
    symbols = list(family.SYMBOLS)
    candidates = [Candidate(index, f"{name}__c{index:03d}", point, folder / f"c{index:03d}")
                  for index, point in enumerate(sizes, 1)]
    print(f"size {name}: {len(candidates)} candidates from {source}, {workers} workers, "
          f"a budget of {budget} sites", flush=True)
    pending = check_budget(cell, candidates, budget)
    if not pending:
        raise SizingError(f"{source}: every point of the grid needs more than the budget of {budget} sites")
    preflight(cell, pending, folder / "preflight")
    corner = sim.corner(CORNER)
    driver = extract_driver(folder / "driver")

    # Bound the energy once for the run
    bound = None
    if bound_kind == "composite":
        bound = composite_energy(cell, folder / "composite", driver, corner, workers)
        print(f"size {name}: energy bound {bound:.2f} fJ, the composite's on its extracted kit cells", flush=True)

    # Score every candidate, sharing the workers out where there are fewer candidates than workers
    inner = max(1, workers // len(pending))

    def run(candidate):
        evaluate(cell, candidate, driver, corner, inner)
        if candidate.status == "scored":
            result = (f"{candidate.delay_ps:.1f} ps, {candidate.energy_fJ:.2f} fJ, {candidate.area_um2:.3f} um2, "
                      f"schematic {candidate.schematic_delay_ps:.1f} ps")
        else:
            result = f"infeasible, {candidate.reason[:160]}"
        print(f"  {candidate.name} ({candidate.index}/{len(candidates)}) {shown_sizes(candidate)}: {result}, "
              f"{candidate.seconds:.1f} s", flush=True)
        return candidate

    sim.run_all(run, pending, workers)
    scored = [candidate for candidate in candidates if candidate.status == "scored"]
    if not scored:
        raise SizingError(f"{name}: no candidate could be scored; see the reasons above")

    # Front, DRC and LVS on its members, choice
    # The run folder keeps the candidates before the choice, so a run that finds no choice still leaves them.
    front = clean_front(candidates, workers)
    kept = write_front(folder / "front.csv", name, command, candidates, front, None, symbols)
    if bound is None:
        chosen = choose(front, terms)
    else:
        try:
            chosen = choose_under_bound(front, bound)
        except SizingError as error:
            raise SizingError(f"{name}: {error}; the candidates are in {kept}") from None
    out_dir = Path(out_dir) if out_dir else cell.folder
    out_dir.mkdir(parents=True, exist_ok=True)
    sizes_path = out_dir / f"{name}.toml"
    sizes_path.write_text(sizes_text(cell, chosen, command, terms, budget, bound))
    front_path = write_front(out_dir / f"{name}.front.csv", name, command, candidates, front, chosen, symbols)
    picture = plot(candidates, front, chosen, folder / "front.svg",
                   f"{name}: black on the front, red dropped by DRC or LVS, blue ring chosen")
    seconds = time.monotonic() - start
    print(f"size {name}: chose {chosen.name} ({shown_sizes(chosen)}): "
          f"{chosen.delay_ps:.1f} ps, {chosen.energy_fJ:.2f} fJ, {chosen.area_um2:.3f} um2"
          + (f" under the bound of {bound:.2f} fJ" if bound is not None else "") + "; "
          f"{sum(candidate.status == 'scored' for candidate in candidates)} scored, "
          f"{sum(candidate.status == 'dropped' for candidate in candidates)} dropped, "
          f"{sum(candidate.status == 'infeasible' for candidate in candidates)} infeasible, "
          f"{len(front)} on the front", flush=True)
    print(f"size {name}: {seconds:.1f} s in all, {seconds / len(candidates):.1f} s a candidate; "
          f"wrote {cells.shown(sizes_path)}, {cells.shown(front_path)} and {cells.shown(picture)}", flush=True)
    return candidates, front, chosen


def read_front(path):
    """The rows of a committed CELL.front.csv."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no sizing run is committed for this cell")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or "delay_ps" not in rows[0]:
        raise SizingError(f"{path}: cannot be read as a front file")
    return rows


def status_counts(rows, path):
    """How many rows of a front file were scored, could not be scored, or were dropped by signoff."""
    counts = {"scored": 0, "infeasible": 0, "dropped": 0}
    for row in rows:
        if row.get("status") not in counts:
            raise SizingError(f"{path}: candidate {row.get('candidate')} has the unknown status {row.get('status')!r}")
        counts[row["status"]] += 1
    return counts


def choice_words(terms, where):
    """The scores that a choice multiplies, in words; terms that name no score are refused."""
    words = {"delay_ps": "delay score", "energy_fJ": "energy", "area_um2": "area"}
    if isinstance(terms, str) or not terms or any(term not in words for term in terms):
        shown = terms if isinstance(terms, str) else ", ".join(map(str, terms))
        raise SizingError(f"{where}: the choice must multiply scores among {', '.join(SCORES)}, not {shown or 'none'}")
    named = [words[term] for term in terms]
    return ", ".join(named[:-1]) + " and " + named[-1] if len(named) > 1 else named[0]


RECORD_KEYS = ("candidate", "command", "commit", "choice")


def read_record(path):
    """The [chosen] table of a CELL.toml, which must name its candidate, command, commit and choice."""
    chosen = read_table(path, "chosen")
    missing = [key for key in RECORD_KEYS if not chosen.get(key)]
    if missing:
        raise SizingError(f"{path}: [chosen] gives no {', '.join(missing)}")
    choice_words(chosen["choice"], path)
    if "site_budget" in chosen:
        budget = chosen["site_budget"]
        if not whole(budget):
            raise SizingError(f"{path}: [chosen] site_budget = {budget!r} is not a whole number of sites")
    if "energy_bound_fJ" in chosen:
        bound = chosen["energy_bound_fJ"]
        if not positive(bound):
            raise SizingError(f"{path}: [chosen] energy_bound_fJ = {bound!r} is not a positive number of fJ")
        if chosen["choice"] != ["delay_ps"]:
            raise SizingError(f"{path}: a choice under an energy bound takes the delay score alone, "
                              f"not {', '.join(map(str, chosen['choice']))}")
        energy = chosen.get("energy_fJ")
        if not positive(energy) or energy > bound:
            raise SizingError(f"{path}: [chosen] energy_fJ = {energy!r} is not a number at or under the bound of "
                              f"{bound:.6g} fJ")
    return chosen


def over_budget(rows, budget, path):
    """The rows of a front file whose sites exceed the run's budget; every row must give its sites."""
    over = []
    for row in rows:
        try:
            sites = int(row["sites"])
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{path}: candidate {row.get('candidate')} gives no whole number of sites "
                              f"({row.get('sites')!r})") from None
        if sites > budget:
            if row["status"] != "infeasible":
                raise SizingError(f"{path}: candidate {row['candidate']} needs {sites} sites, over the budget of "
                                  f"{budget}, but is {row['status']}")
            over.append(sites)
    return over


def run_grid(rows, symbols, path):
    """The values of each symbol over the rows of a front file, which hold every point of the run's grid."""
    grid = {}
    for symbol in symbols:
        try:
            grid[symbol] = sorted({float(row[symbol]) for row in rows})
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{path}: the column {symbol} is missing or holds a value that is not a number") from None
    return grid


def report(names, out_path, runs_dir=None, cells_dir=cells.CELLS_DIR):
    """reports/sizing.md from the committed sizes and front files of the cells (or those in runs_dir)."""
    lines = ["<!-- reports/sizing.md: written by vumaj/sizing.py (make sizing-report) from the committed "
             "CELL.toml and CELL.front.csv; do not edit -->",
             "",
             "# Sizing",
             "",
             "Each cell is sized by `make size CELL=NAME`. The loop draws, extracts and scores every point of the "
             "family's grid at typ_1p20V_25C, with each input driven by a sg13g2_inv_1 from a 96.6 ps ramp and the "
             "output loaded by four sg13g2_inv_1 inputs. Its delay score is the slowest arc, or for an adder the "
             "ripple path of a 16-bit ripple adder (three instances chained CO to CI: the first CO, 14 times the "
             "middle one's CI to CO, and the third one's CI to S, on the slower edge of the carry). It keeps the "
             "candidates that no other beats in delay score, switching energy and area, runs signoff's DRC and LVS "
             "on those, and takes the one with the least "
             "product of the three, unless the family names other terms for its choice. A family that bounds the "
             "energy by its kit composite takes instead the front point with the least delay score among those whose "
             "energy is at most the composite's, from the same bench on its extracted kit cells. Each family states "
             "a budget of sites, and a grid point whose row needs more is recorded as infeasible and never drawn. "
             "A finger count (a symbol "
             "beginning nf_) gives the number of gates of each device that it sizes, and each width the width of "
             "one finger. The schematic delay is the same bench on the schematic, recorded and never "
             "scored. A plot of each front (energy against delay) is written to `build/size/CELL/front.svg`.",
             ""]
    for name in names:
        cell = cells.cell(name, cells_dir)
        symbols = list(cell.family.SYMBOLS)
        folder = Path(runs_dir) if runs_dir else cell.folder
        front_path = folder / f"{name}.front.csv"
        rows = read_front(front_path)
        record_path = folder / f"{name}.toml"
        chosen = read_record(record_path)
        counts = status_counts(rows, front_path)
        budget = chosen.get("site_budget")
        has_sites = "sites" in rows[0]
        if has_sites != (budget is not None):
            raise SizingError(f"{front_path}: {'a sites column' if has_sites else 'no sites column'} beside "
                              f"{record_path}, which gives {'no' if budget is None else 'a'} site budget")
        over = over_budget(rows, budget, front_path) if has_sites else []
        scored = [row for row in rows if row["status"] == "scored"]
        if not scored:
            raise SizingError(f"{front_path}: no candidate of the run was scored")
        gaps = [float(row["delay_ps"]) - float(row["schematic_delay_ps"]) for row in scored]
        grid = run_grid(rows, symbols, front_path)
        lines += [f"## {name}", "",
                  f"Grid of {len(rows)} candidates of the run, from `{cells.shown(cell.family.SOURCE)}`:", "",
                  "| Symbol | Unit | Values |", "|---|---|---|"]
        lines += [f"| {symbol} | {'fingers' if cells.is_fingers(symbol) else 'um'} | "
                  f"{', '.join(f'{value:g}' for value in grid[symbol])} |" for symbol in symbols]
        if over:
            widths = ", ".join(f"{over.count(sites)} at {sites}" for sites in sorted(set(over)))
            others = (f"Of the others, {counts['infeasible'] - len(over)} could not be drawn, extracted or simulated, "
                      f"{len(over)} needed more than the budget of {budget} sites and were never drawn ({widths} "
                      f"sites), and {counts['dropped']} were dropped by DRC or LVS.")
        else:
            others = (f"Of the others, {counts['infeasible']} could not be drawn, extracted or simulated, and "
                      f"{counts['dropped']} were dropped by DRC or LVS."
                      + (f" Every point fits the budget of {budget} sites." if has_sites else ""))
        if "energy_bound_fJ" in chosen:
            rule = (f"The choice took the least delay score among the front points whose energy is at most "
                    f"{chosen['energy_bound_fJ']:.2f} fJ, the energy of the kit composite from the same bench on its "
                    "extracted kit cells, as `make compare` gives it. A tie in delay goes to the lesser energy.")
        else:
            rule = f"The choice took the least product of {choice_words(chosen['choice'], record_path)}."
        extra = ["sites"] if has_sites else []
        lines += ["",
                  f"The run `{chosen['command']}` at commit {chosen['commit']} scored "
                  f"{counts['scored']} candidates. {others} {rule} The front:", "",
                  "| Candidate | " + " | ".join(symbols + [column.capitalize() for column in extra])
                  + " | Delay score (ps) | Schematic (ps) | Energy (fJ) | Area (um2) | DRC and LVS |",
                  "|---|" + "---|" * (len(symbols) + len(extra) + 5)]
        for row in rows:
            if row["front"] == "yes":
                mark = " (chosen)" if row["chosen"] == "yes" else ""
                lines.append(f"| {row['candidate']}{mark} | " + " | ".join(row[column] for column in symbols + extra)
                             + f" | {float(row['delay_ps']):.1f} | {float(row['schematic_delay_ps']):.1f} | "
                             f"{float(row['energy_fJ']):.2f} | {float(row['area_um2']):.3f} | {row['checks']} |")
        mean = sum(gaps) / len(gaps)
        spread = (min(gaps), max(gaps))
        picked = next((row for row in rows if row["chosen"] == "yes"), None)
        if picked:
            edges = [f"{symbol} at its {'least' if float(picked[symbol]) == min(grid[symbol]) else 'greatest'} "
                     f"grid value" for symbol in symbols
                     if len(grid[symbol]) > 1 and float(picked[symbol]) in (min(grid[symbol]), max(grid[symbol]))]
            if edges:
                better = "a faster point under the bound" if "energy_bound_fJ" in chosen else "a smaller product"
                lines += ["", f"The chosen point lies on the edge of the grid ({', '.join(edges)}), so a wider grid "
                              f"might find {better} there, where the recipe can draw it."]
        lines += ["",
                  f"Over the {len(scored)} scored candidates the extracted delay score is on average {mean:+.1f} ps "
                  f"from the schematic one ({spread[0]:+.1f} to {spread[1]:+.1f} ps).", ""]
    Path(out_path).write_text("\n".join(lines))
    return out_path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size one cell from its family's grid.")
    parser.add_argument("cell", help="the cell to size, or 'report' to write reports/sizing.md")
    parser.add_argument("--grid", help="a TOML file whose [grid] table replaces the family's GRID")
    parser.add_argument("--cells-dir", default=str(cells.CELLS_DIR))
    parser.add_argument("--out", help="folder for CELL.toml and CELL.front.csv (default: the family's folder)")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    command = "make size CELL=" + args.cell if not (args.grid or args.out) else \
        "python -m vumaj.sizing " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        if args.cell == "report":
            names = [cell.name for cell in cells.library() if (cell.folder / f"{cell.name}.front.csv").is_file()]
            print(cells.shown(report(names, ROOT / "reports" / "sizing.md")))
            return 0
        grid = read_grid(args.grid) if args.grid else None
        size(args.cell, grid, Path(args.cells_dir), args.out, workers=args.workers, command=command)
    except (SizingError, cells.CellError, extract.ExtractError, sim.SimError, scoring.ScoringError,
            logic.LogicError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
