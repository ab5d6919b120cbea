"""Kit DRC runner"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb


RUN_DRC = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
BUILD_DIR = Path("build/drc")

# Decks of the default rule set, each of which leaves its own log
DECKS = ("main", "sg13g2_maximal")


class DrcError(RuntimeError):
    pass


@dataclass
class DrcResult:
    gds: Path
    top: str
    run_dir: Path
    report: Path
    violations: dict[str, int]
    seconds: float

    @property
    def total(self) -> int:
        return sum(self.violations.values())

    @property
    def clean(self) -> bool:
        return self.total == 0


def kit_script() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DrcError("PDK_ROOT is not set, so the kit DRC script cannot be found")
    script = Path(pdk_root) / RUN_DRC
    if not script.is_file():
        raise DrcError(f"{script}: kit DRC script not found")
    return script


def kit_python() -> str:
    python = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not python:
        raise DrcError("no kit python: PYTHON_EXE is not set and python3 is not on PATH")
    if not (Path(python).is_file() and os.access(python, os.X_OK)):
        raise DrcError(f"{python}: kit python not found or not executable")
    return python


def top_cell(gds: Path) -> str:
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DrcError(f"{gds}: cannot read GDS ({error})") from None
    names = [cell.name for cell in layout.top_cells()]
    if len(names) != 1:
        raise DrcError(f"{gds}: {len(names)} top cells ({', '.join(names)}), name one with --top")
    return names[0]


def parse_report(report: Path) -> dict[str, int]:
    """Count the markers of a KLayout report database by rule name."""
    if not report.is_file():
        raise DrcError(f"{report}: DRC report not found")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise DrcError(f"{report}: DRC report cannot be parsed ({error})") from None

    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise DrcError(f"{report}: not a KLayout report database (no categories or items)")

    # Collect rule names
    names = set()
    for category in categories.findall("category"):
        name = category.findtext("name")
        if not name:
            raise DrcError(f"{report}: category without a name")
        names.add(name)
    if not names:
        raise DrcError(f"{report}: no rule categories, so no rule ran")

    # Count markers
    counts: dict[str, int] = {}
    for index, item in enumerate(items.findall("item")):
        text = (item.findtext("category") or "").strip()
        name = re.sub(r"^'(.*)'$", r"\1", text)
        if name not in names:
            raise DrcError(f"{report}: item {index} names unknown rule {text!r}")
        counts[name] = counts.get(name, 0) + 1
    return dict(sorted(counts.items()))


def clear_run_dir(run_dir: Path, stem: str, top: str) -> None:
    """Remove what an earlier run of the same cell left, so no stale report is read."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for pattern in (f"{stem}_{top}_*.lyrdb", f"{stem}_{top}_*.log", "drc_run_*.log", "run_drc.out"):
        for path in run_dir.glob(pattern):
            if path.is_file():
                path.unlink()


def run(gds: Path | str, top: str | None = None, run_dir: Path | str | None = None) -> DrcResult:
    """Run the kit DRC on one cell of a GDS and count its violations by rule."""
    gds = Path(gds)
    if not gds.is_file():
        raise DrcError(f"{gds}: GDS not found")
    gds = gds.resolve()
    if top is None:
        top = top_cell(gds)
    script = kit_script()
    python = kit_python()
    if shutil.which("klayout") is None:
        raise DrcError("klayout not found on PATH, which the kit DRC script calls")

    run_dir = Path(run_dir) if run_dir is not None else BUILD_DIR / top
    run_dir = run_dir.resolve()
    clear_run_dir(run_dir, gds.stem, top)

    # Run the deck's default rule set. Density is turned off because
    # it is judged over a whole chip and means nothing for one cell.
    command = [
        python, str(script),
        f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
        "--no_density",
    ]
    output = run_dir / "run_drc.out"
    start = time.monotonic()
    with output.open("w") as stream:
        stream.write(" ".join(command) + "\n")
        stream.flush()
        process = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=run_dir)
    seconds = time.monotonic() - start
    text = output.read_text(errors="replace")

    # Check how the script ended
    failed = "KLayout DRC Check Failed" in text
    passed = "KLayout DRC Check Passed" in text
    status = process.returncode
    if status not in (0, 1) or (status == 0) != passed or (status == 1) != failed:
        raise DrcError(f"{output}: kit DRC on {gds} ended with exit status {status} and no matching verdict")
    for marker in ("generated an exception", "Error parsing", "Traceback"):
        if marker in text:
            raise DrcError(f"{output}: kit DRC on {gds} reports '{marker}'")
    for deck in DECKS:
        log = run_dir / f"{gds.stem}_{top}_{deck}.log"
        if not log.is_file():
            raise DrcError(f"{log}: log of the {deck} deck not found, so that deck did not run")

    # Read the merged report
    report = run_dir / f"{gds.stem}_{top}_full.lyrdb"
    violations = parse_report(report)
    if bool(violations) != failed:
        verdict = "failed" if failed else "passed"
        raise DrcError(f"{report}: {sum(violations.values())} markers, but {output} says the check {verdict}")
    return DrcResult(gds=gds, top=top, run_dir=run_dir, report=report, violations=violations, seconds=seconds)


def summary(violations: dict[str, int]) -> list[str]:
    lines = [f"{rule} {count}" for rule, count in sorted(violations.items())]
    total = sum(violations.values())
    lines.append("DRC CLEAN" if total == 0 else f"DRC {total} violations")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m vumaj.drc", description="Run the kit DRC on one cell.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top", help="top cell, needed when the GDS has more than one")
    parser.add_argument("--run-dir", type=Path, help="run folder, build/drc/TOP by default")
    args = parser.parse_args(argv)

    try:
        print(f"drc: running the kit DRC on {args.gds}", file=sys.stderr, flush=True)
        result = run(args.gds, args.top, args.run_dir)
    except DrcError as error:
        print(f"drc: error: {error}", file=sys.stderr)
        return 2
    print(f"drc: {result.top} took {result.seconds:.1f} s, report {result.report}", file=sys.stderr)
    for line in summary(result.violations):
        print(line)
    return 0 if result.clean else 1


if __name__ == "__main__":
    sys.exit(main())
