# Library build

import argparse
import shutil
import sys
import time
from pathlib import Path

from vumaj import cells, characterise, extract, layout, lef, liberty, logic, schematic, sim, verilog
from vumaj import template as row_template
from vumaj.layout import kdb

ERRORS = (cells.CellError, kdb.LayoutError, row_template.TemplateError, lef.LefError, verilog.VerilogError,
          extract.ExtractError, characterise.CharacteriseError, sim.SimError, liberty.LibertyError,
          logic.LogicError)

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


def build_lef(chosen):
    with Stage("lef", 1, "file"):
        print(f"  {lef.write(chosen, BUILD / 'gds', BUILD / 'views' / 'vumaj.lef').relative_to(ROOT)}")


def build_extracted(chosen):
    with Stage("extraction", len(chosen), "cells"):
        for name, path in extract.extract([cell.name for cell in chosen]).items():
            print(f"  {cells.shown(path)}")


def build_characterisation(chosen):
    corners = sim.corners()
    with Stage("characterise", len(chosen) * len(corners), "cell corners"):
        summary = characterise.characterise(chosen, corners)
        print(f"  {summary.decks} decks, {summary.points} points, {summary.reused} cell corners unchanged and "
              f"not simulated again, {summary.seconds:.1f} s")


def build_liberty(chosen):
    corners = sim.corners()
    with Stage("liberty", 2 * len(corners), "files"):
        for path in liberty.write(chosen, [corner.name for corner in corners]):
            print(f"  {cells.shown(path)}")
    typical = liberty.main_path(corners[0].name)
    with Stage("verilog", 1, "file"):
        print(f"  {cells.shown(verilog.write(chosen, BUILD / 'views' / 'vumaj.v', typical))}")


def accepted_pairs(chosen):
    """Each built view and the committed place that `make accept` copies it to."""
    pairs = [(BUILD / "template" / "sg13g2.json", ROOT / "template" / "sg13g2.json")]
    for cell in chosen:
        pairs.append((BUILD / "cells" / f"{cell.name}.spice", cell.folder / f"{cell.name}.spice"))
    for name in ("vumaj.lef", "vumaj.v"):
        pairs.append((BUILD / "views" / name, ROOT / "views" / name))
    for corner in sim.corners():
        main = liberty.main_path(corner.name, BUILD / "views")
        early = liberty.early_path(corner.name, BUILD / "views" / "early")
        pairs.append((main, ROOT / "views" / main.name))
        pairs.append((early, ROOT / "views" / "early" / early.name))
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
    parser.add_argument("step", nargs="?", default="all", choices=["all", "template", "layout", "liberty", "accept"])
    parser.add_argument("--cell", action="append", default=[], help="limit to these cells")
    args = parser.parse_args(argv)
    try:
        chosen = [cells.cell(name) for name in args.cell] if args.cell else cells.library()
        if args.step == "accept":
            accept(cells.library())
            return 0
        if args.step == "liberty":
            build_liberty(chosen)
            return 0
        if args.step == "template":
            build_template()
            return 0
        if args.step == "all":
            build_template()
        build_cells(chosen)
        if args.step == "all":
            build_lef(chosen)
            build_extracted(chosen)
            build_characterisation(chosen)
            build_liberty(chosen)
    except ERRORS as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
