# Library build

import argparse
import shutil
import sys
import time
from pathlib import Path

from vumaj import cells, layout, lef, schematic, verilog
from vumaj import template as row_template
from vumaj.layout import kdb

ERRORS = (cells.CellError, kdb.LayoutError, row_template.TemplateError, lef.LefError, verilog.VerilogError)

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


class Stage:
    """Prints one stage of the build with its count and time."""

    def __init__(self, name, count, unit):
        self.name = name
        self.count = count
        self.unit = unit

    def __enter__(self):
        self.start = time.monotonic()
        print(f"stage {self.name}: {self.count} {self.unit} ...", flush=True)
        return self

    def __exit__(self, kind, value, traceback):
        seconds = time.monotonic() - self.start
        verdict = "done" if kind is None else "FAILED"
        print(f"stage {self.name}: {self.count} {self.unit}, {seconds:.1f} s, {verdict}", flush=True)
        return False


def build_template():
    with Stage("template", 1, "file"):
        measured = row_template.measure()
        path = row_template.write(measured, BUILD / "template" / "sg13g2.json")
        print(f"  {path.relative_to(ROOT)}")


def build_cells(chosen):
    with Stage("schematics", len(chosen), "cells"):
        for cell in chosen:
            print(f"  {schematic.write(cell).relative_to(ROOT)}")
    with Stage("layouts", len(chosen), "cells"):
        for cell in chosen:
            path = layout.draw(cell)
            print(f"  {path.relative_to(ROOT)} ({cell.family.BACKEND} back end)")


def build_views(chosen):
    with Stage("views", 2, "files"):
        print(f"  {lef.write(chosen, BUILD / 'gds', BUILD / 'views' / 'vumaj.lef').relative_to(ROOT)}")
        print(f"  {verilog.write(chosen, BUILD / 'views' / 'vumaj.v').relative_to(ROOT)}")


def accepted_pairs(chosen):
    """Each built view and the committed place that `make accept` copies it to."""
    pairs = [(BUILD / "template" / "sg13g2.json", ROOT / "template" / "sg13g2.json")]
    for cell in chosen:
        pairs.append((BUILD / "cells" / f"{cell.name}.spice", cell.folder / f"{cell.name}.spice"))
    for name in ("vumaj.lef", "vumaj.v"):
        pairs.append((BUILD / "views" / name, ROOT / "views" / name))
    return pairs


def accept(chosen):
    pairs = accepted_pairs(chosen)
    missing = [str(cells.shown(built)) for built, _ in pairs if not built.is_file()]
    if missing:
        raise cells.CellError(f"not built yet, run make first: {', '.join(missing)}")
    for built, committed in pairs:
        committed.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(built, committed)
        print(f"  {cells.shown(built)} -> {cells.shown(committed)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the vumaj library under build/.")
    parser.add_argument("step", nargs="?", default="all", choices=["all", "layout", "accept"])
    parser.add_argument("--cell", action="append", default=[], help="limit to these cells")
    args = parser.parse_args(argv)
    try:
        chosen = [cells.cell(name) for name in args.cell] if args.cell else cells.library()
        if args.step == "accept":
            accept(cells.library())
            return 0
        if args.step == "all":
            build_template()
        build_cells(chosen)
        if args.step == "all":
            build_views(chosen)
    except ERRORS as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
