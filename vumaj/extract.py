# Extraction through signoff

import subprocess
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
