# Comparison with the kit

import argparse
import sys
from pathlib import Path

from vumaj import cells, extract, logic, scoring, sim

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "compare"
SUPPLIES = {"VDD": "VDD", "VSS": "VSS"}


class CompareError(Exception):
    pass


def composite_entries(cell):
    """The family's kit composite as (kit cell, {kit pin: net}) pairs."""
    family = cell.family
    entries = getattr(family, "COMPOSITE", None)
    if not entries:
        raise CompareError(f"{cells.shown(family.SOURCE)}: {cell.name} has no kit composite")
    for entry in entries:
        if not (isinstance(entry, (tuple, list)) and len(entry) == 2 and isinstance(entry[0], str)
                and isinstance(entry[1], dict)):
            raise CompareError(f"{cells.shown(family.SOURCE)}: composite entry {entry!r} is not (kit cell, pins)")
    return [(name, dict(pins)) for name, pins in entries]


def kit_cells():
    """Names of every cell in the kit's cell LEF."""
    path = sim.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    if not path.is_file():
        raise CompareError(f"{path}: the kit's cell LEF is missing")
    return {line.split()[1] for line in path.read_text().splitlines() if line.startswith("MACRO ")}


def composite(cell, out_dir=OUT):
    """A subcircuit NAME_kit of extracted kit cells with the cell's ports, and the netlists it needs."""
    entries = composite_entries(cell)
    known = kit_cells()
    unknown = sorted({name for name, _ in entries if name not in known})
    if unknown:
        raise CompareError(f"{cell.name}: the composite names {', '.join(unknown)}, which the kit does not have")
    netlists = extract.extract(sorted({name for name, _ in entries}))
    name = f"{cell.name}_kit"
    lines = [f"* {name}: the kit composite of {cell.name}, written by vumaj/compare.py",
             f".subckt {name} {' '.join(cell.family.PORTS)}"]
    for index, (kit, pins) in enumerate(entries):
        order = extract.ports(netlists[kit], kit)
        nets = dict(SUPPLIES, **pins)
        missing = [port for port in order if port not in nets]
        if missing:
            raise CompareError(f"{cell.name}: composite cell {kit} leaves {', '.join(missing)} unconnected")
        lines.append(f"x{index} {' '.join(nets[port] for port in order)} {kit}")
    lines += [".ends", ""]
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{name}.spice"
    path.write_text("\n".join(lines))
    sites = composite_sites(entries)
    return scoring.Target(name, tuple(str(netlists[kit]) for kit in sorted(netlists)) + (str(path),),
                          tuple(cell.family.INPUTS), tuple(cell.family.OUTPUTS),
                          tuple((output, cell.family.FUNCTIONS[output]) for output in cell.family.OUTPUTS)), sites


def composite_sites(entries):
    """Total width of the composite's kit cells in sites, from the kit's cell LEF."""
    path = sim.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    sizes, current = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            current = words[1]
        elif words[:1] == ["SIZE"] and current:
            sizes[current] = float(words[1])
    return round(sum(sizes[name] for name, _ in entries) / 0.48)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Score library cells beside their kit composites.")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        corner = sim.corner("typ_1p20V_25C")
        driver = extract.extract([scoring.DRIVER])[scoring.DRIVER]
        print("| Cell | Sites | Slowest arc (ps) | Energy (fJ) | Input capacitance (fF) |")
        print("|---|---|---|---|---|")
        for name in args.cells:
            cell = cells.cell(name)
            netlist = extract.extract([name])[name]
            kit_target, kit_sites = composite(cell)
            for target, sites in ((scoring.library_target(cell, netlist), cell.family.SITES),
                                  (kit_target, kit_sites)):
                result = scoring.score(target, corner, driver, OUT / "score" / target.name)
                slowest = result["slowest"]
                pins = ", ".join(f"{pin} {value:.2f}" for pin, value in result["capacitance_fF"].items())
                print(f"| {target.name} | {sites} | {result['delay_ps']:.1f} ({slowest['pin']} {slowest['pin_edge']} "
                      f"to {slowest['output']} {slowest['output_edge']}) | {result['energy_fJ']:.2f} | {pins} |")
    except (CompareError, cells.CellError, extract.ExtractError, scoring.ScoringError, sim.SimError,
            logic.LogicError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
