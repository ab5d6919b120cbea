"""Plain decks in tests/cases, run as they are written."""

import os
import subprocess
from pathlib import Path

from vumaj import sim

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def run(case, folder, tag, count):
    """Run tests/cases/CASE with the kit and the extracted netlists filled in, and return the numbers after TAG."""
    return run_text((ROOT / "tests" / "cases" / case).read_text(), folder, tag, count)


def run_text(text, folder, tag, count):
    """Run a deck whose KIT and EXTRACTED are filled in, and return the numbers after TAG."""
    folder = Path(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(sim.spiceinit())
    (folder / "deck.sp").write_text(text.replace("KIT", str(KIT)).replace("EXTRACTED", str(ROOT / "build" / "extracted")))
    output = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    lines = [line.split()[1:] for line in output.stdout.splitlines() if line.startswith(tag)]
    assert output.returncode == 0 and len(lines) == 1 and len(lines[0]) == count, \
        output.stdout[-2000:] + output.stderr[-2000:]
    return [float(value) for value in lines[0]]
