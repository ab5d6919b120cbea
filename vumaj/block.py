# Routed showcase block

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from vumaj import cells
from vumaj.build import Stage

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "blocks" / "showcase" / "config.mk"
OUT = ROOT / "build" / "blocks" / "showcase"
PLATFORM = ROOT / "build" / "blocks" / "platform" / "ihp-sg13g2"
EARLY = "build/views/early/"
GLOB = re.compile(r"[*?\[%]|\$\(wildcard")
ASSIGNMENT = re.compile(r"^\s*(?:export\s+|override\s+)*([A-Za-z_][A-Za-z0-9_]*)\s*(?:\?|:|::|\+)?=\s*(.*)$")
FLOW_STEPS = re.compile(r"^(Running |Elapsed time|\[ERROR|Error|make: \*\*\*)")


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
            count = cores()
            print(f"  {count} cores", flush=True)
            work = run_flow(args.config, count)
            check_libraries(work, args.config)
            collect(work / "results" / "ihp-sg13g2" / "showcase" / "base", used)
    except BlockError as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
