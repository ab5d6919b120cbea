# ngspice runs

import os
import re
from concurrent.futures import ThreadPoolExecutor
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vumaj.limits.toml"

# Model sections of the kit's cornerMOSlv.lib by process letter pair
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
OSDI = ["psp103.osdi", "psp103_nqs.osdi"]

NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")


class SimError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return SECTIONS[self.process]


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SimError(f"{kit}: the kit is not there")
    return kit


def corners(path=LIMITS):
    """The corners of the locked limits file, in its order."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimError(f"{path}: cannot be read ({error})") from None
    found = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SimError(f"{path}: corner {entry!r} is incomplete ({error})") from None
        if corner.process not in SECTIONS:
            raise SimError(f"{path}: corner {corner.name} has process {corner.process!r}, "
                           f"not one of {', '.join(SECTIONS)}")
        found.append(corner)
    if not found:
        raise SimError(f"{path}: no [[corner]]")
    return found


def corner(name, path=LIMITS):
    for each in corners(path):
        if each.name == name:
            return each
    raise SimError(f"{path}: no corner named {name}")


def header(corner, netlists):
    """Model and netlist lines that open every deck."""
    models = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not models.is_file():
        raise SimError(f"{models}: the kit's corner library is missing")
    lines = [f".lib '{models}' {corner.section}"]
    for netlist in netlists:
        netlist = Path(netlist)
        if not netlist.is_file():
            raise SimError(f"{netlist}: netlist not found, run signoff extract first")
        lines.append(f".include '{netlist.resolve()}'")
    lines.append(f".option temp={corner.temp:g}")
    return lines


def spiceinit():
    """A .spiceinit that loads the kit's compact models and keeps ngspice on one thread."""
    folder = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set ngbehavior=hsa", "set num_threads=1"]
    for name in OSDI:
        path = folder / name
        if not path.is_file():
            raise SimError(f"{path}: the kit's OSDI model is missing")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name="deck.sp"):
    """Run one deck in batch mode in its own folder and return its output lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck = folder / name
    deck.write_text(deck_text)
    log = deck.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                 env=environment)
    except FileNotFoundError:
        raise SimError("ngspice is not on the path") from None
    output = process.stdout + process.stderr
    log.write_text(output)
    if process.returncode != 0:
        raise SimError(f"{deck}: ngspice exited with {process.returncode}, see {log}")
    # A convergence warning that ngspice recovers from is not a failure, a failed measure or an error is
    for line in output.splitlines():
        lowered = line.strip().lower()
        failed_measure = lowered.startswith("meas") and "failed" in lowered
        if lowered.startswith("error") or failed_measure or "no such vector" in lowered or "aborted" in lowered:
            raise SimError(f"{deck}: {line.strip()} (see {log})")
    return output.splitlines()


def numbers(lines, tag, count, deck):
    """Rows printed as 'TAG key... values', each with count numbers after the tag and keys."""
    rows = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        values = fields[1:]
        if len(values) != count or not all(NUMBER.match(value) for value in values):
            raise SimError(f"{deck}: cannot read the line {line.strip()!r}")
        rows.append([float(value) for value in values])
    return rows


def one_row(lines, tag, count, deck):
    """The one row a deck prints under TAG."""
    rows = numbers(lines, tag, count, deck)
    if len(rows) != 1:
        raise SimError(f"{deck}: printed {len(rows)} {tag} lines, not 1")
    return rows[0]


def cores():
    """The cores that this process may run on, which taskset or a batch scheduler may hold below the machine's."""
    return len(os.sched_getaffinity(0)) or 1


def run_all(function, jobs, workers=None):
    """function over the jobs in their order, on threads, because each job waits on its own ngspice process."""
    jobs = list(jobs)
    workers = min(workers or cores(), len(jobs) or 1)
    if workers == 1:
        return [function(job) for job in jobs]
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(function, jobs))
