# Schematic writer

import argparse
import sys
from pathlib import Path

from vumaj import cells

ROOT = Path(__file__).resolve().parent.parent
OUT_DIR = ROOT / "build" / "cells"


def text(cell):
    """The SPICE subcircuit of one cell, from its family topology and its sizes."""
    family = cell.family
    devices = cell.devices()
    lines = [
        f"* {cell.name} schematic, written by vumaj/schematic.py from "
        f"{cells.shown(family.SOURCE)} and {cells.shown(cell.sizes_file)}",
        f".subckt {cell.name} {' '.join(family.PORTS)}",
    ]
    names = set()
    for device in devices:
        if device.name in names:
            raise cells.CellError(f"{family.SOURCE}: device {device.name} appears twice")
        names.add(device.name)
        width = device.width / device.fingers
        lines.append(
            f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
            f"w={device.width:.3f}u l={device.length:.3f}u ng={device.fingers} m=1")
        if width < 0.15:
            raise cells.CellError(f"{cell.sizes_file}: {device.name} finger width {width:.3f} um is under 0.15 um")
    reached = {terminal for device in devices for terminal in (device.drain, device.gate, device.source, device.bulk)}
    for port in family.PORTS:
        if port not in reached:
            raise cells.CellError(f"{family.SOURCE}: port {port} reaches no device")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write(cell, out_dir=OUT_DIR):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell.name}.spice"
    body = text(cell)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(body)
    temporary.replace(path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write cell schematics to build/cells.")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        chosen = [cells.cell(name) for name in args.cells] if args.cells else cells.library()
        for cell in chosen:
            print(write(cell))
    except cells.CellError as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
