# Comparison with the kit

import argparse
import dataclasses
import sys
from pathlib import Path

from vumaj import cells, extract, files, logic, scoring, sim

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "compare"
SUPPLIES = {"VDD": "VDD", "VSS": "VSS"}
SLOW = "slow_1p08V_125C"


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


def composite(cell, out_dir=OUT, config=extract.CONFIG, root=extract.ROOT):
    """A subcircuit NAME_kit of extracted kit cells with the cell's ports, and the netlists it needs.

    The kit cells are extracted from root with config, so a run folder of its own as root needs a
    configuration with absolute paths.
    """
    entries = composite_entries(cell)
    known = kit_cells()
    unknown = sorted({name for name, _ in entries if name not in known})
    if unknown:
        raise CompareError(f"{cell.name}: the composite names {', '.join(unknown)}, which the kit does not have")
    netlists = extract.extract(sorted({name for name, _ in entries}), config, root)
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


def tile(cell, path):
    """A hand-written netlist of kit cells with the cell's ports (tests/cases/tiles), as a target and its sites."""
    path = ROOT / path
    if not path.is_file():
        raise CompareError(f"{cell.name}: the construction {path} is missing")
    subcircuits = [line.split() for line in path.read_text().splitlines() if line.lower().startswith(".subckt")]
    if len(subcircuits) != 1:
        raise CompareError(f"{path}: holds {len(subcircuits)} subcircuits, not 1")
    name, order = subcircuits[0][1], subcircuits[0][2:]
    if sorted(order) != sorted(cell.family.PORTS):
        raise CompareError(f"{path}: {name} has ports {' '.join(order)}, not those of {cell.name}")
    used = sorted({line.split()[-1] for line in path.read_text().splitlines() if line[:1].lower() == "x"})
    known = kit_cells()
    unknown = [kit for kit in used if kit not in known]
    if unknown:
        raise CompareError(f"{path}: names {', '.join(unknown)}, which the kit does not have")
    netlists = extract.extract(used)
    state = getattr(cell.family, "STATE", None) or {}
    target = scoring.Target(name, tuple(str(netlists[kit]) for kit in used) + (str(path),),
                            tuple(cell.family.INPUTS), tuple(cell.family.OUTPUTS),
                            tuple((output, cell.family.FUNCTIONS[output]) for output in cell.family.OUTPUTS
                                  if output in cell.family.FUNCTIONS), tuple(state.items()))
    return target, composite_sites([(kit, {}) for line in path.read_text().splitlines() if line[:1].lower() == "x"
                                    for kit in [line.split()[-1]]])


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


def bare_target(target, folder):
    """The target on copies of its netlists with every wiring capacitor removed, written under folder."""
    names = [Path(netlist).name for netlist in target.netlists]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CompareError(f"{target.name}: two netlists named {', '.join(repeated)} cannot share {folder}")
    return dataclasses.replace(target, netlists=tuple(str(extract.strip_wiring(netlist, folder))
                                                      for netlist in target.netlists))


def carry_node(cell, composite):
    """The node between the carry gate and CO that the family names, in the cell or in its composite."""
    key = "COMPOSITE_CARRY_NODE" if composite else "CARRY_NODE"
    node = getattr(cell.family, key, None)
    if not isinstance(node, str) or not node:
        raise CompareError(f"{cells.shown(cell.family.SOURCE)}: a family scored on its ripple path must name "
                           f"{key}")
    return node


def measure(target, sites, corner, driver, folder, carry=None):
    """The figures of one row: the scoring point, leakage and, for an adder, its carry stage and ripple path.

    carry names the adder's carry node, or is None for any other cell.
    """
    figures = {"name": target.name, "sites": sites, "area_um2": sites * 0.48 * 3.78}

    # Sum the wiring first, so a net that the netlist lacks stops before any simulation
    if carry:
        figures["carry_node"] = carry
        figures["wiring_fF"] = {net: extract.wiring(target.netlists, target.name, net) for net in ("CI", carry, "CO")}

    result = scoring.score(target, corner, driver, folder / "score")
    figures.update({
        "delay_ps": result["delay_ps"],
        "slowest": result["slowest"],
        "energy_fJ": result["energy_fJ"],
        "capacitance_fF": result["capacitance_fF"],
        "leakage_pW": scoring.leakage(target, corner, folder / "leakage")["mean_pW"],
    })
    if target.state:
        figures["pin_delay_ps"] = pin_delays(target, result["arcs"])
        figures["reset_ps"] = reset_delays(target, result["reset_arcs"])
        figures["reset_worst_ps"] = max(figures["reset_ps"].values())
    if carry:
        from vumaj import ripple

        # Run the ripple path at both corners, as extracted and without the wiring capacitors
        # The chain alone is run, because the single-instance figures come from the scoring point above.
        bare = bare_target(target, folder / "bare")
        runs = (("", target, corner), ("_slow", target, sim.corner(SLOW)),
                ("_bare", bare, corner), ("_bare_slow", bare, sim.corner(SLOW)))
        for suffix, scored, at in runs:
            chain = ripple.chain(scored, at, driver, folder / f"ripple{suffix}")
            figures[f"carry{suffix}_ps"] = chain["slowest_carry_ps"]
            figures[f"ripple{suffix}_ps"] = chain["delay_ps"]
            figures[f"ripple{suffix}_terms"] = (chain["first_carry_ps"], chain["carry_ps"], chain["sum_ps"],
                                                chain["carry_edge"])
        figures["wiring_ps"] = figures["ripple_ps"] - figures["ripple_bare_ps"]
        figures["wiring_slow_ps"] = figures["ripple_slow_ps"] - figures["ripple_bare_slow_ps"]
    return figures


def pin_delays(target, arcs):
    """The slowest arc from each data input; an input with no arc stops the comparison."""
    by_pin = {}
    for arc in arcs:
        by_pin[arc["pin"]] = max(by_pin.get(arc["pin"], arc["delay_ps"]), arc["delay_ps"])
    state = target.spec
    data = [pin for pin in target.inputs if pin != (state.reset if state else None)]
    missing = [pin for pin in data if pin not in by_pin]
    if missing:
        raise CompareError(f"{target.name}: no arc from {', '.join(missing)}")
    return by_pin


def reset_delays(target, arcs):
    """The slowest reset arc for each output edge; an edge with no arc stops the comparison."""
    found = {}
    for edge in ("rise", "fall"):
        delays = [arc["delay_ps"] for arc in arcs if arc["output_edge"] == edge]
        if not delays:
            raise CompareError(f"{target.name}: no reset arc with the output {'rising' if edge == 'rise' else 'falling'}")
        found[edge] = max(delays)
    return found


def compare(names, out_dir=OUT):
    """Each library cell beside its kit composite, both extracted and scored alike."""
    corner = sim.corner("typ_1p20V_25C")
    driver = extract.extract([scoring.DRIVER])[scoring.DRIVER]
    pairs = []
    for name in names:
        cell = cells.cell(name)
        netlist = extract.extract([name])[name]
        if getattr(cell.family, "TILES", None):
            ours = measure(scoring.library_target(cell, netlist), cell.sites, corner, driver,
                           Path(out_dir) / name)
            for path in cell.family.TILES:
                target, sites = tile(cell, path)
                theirs = measure(target, sites, corner, driver, Path(out_dir) / target.name)
                theirs["cells"] = [target.name]
                pairs.append((cell, ours, theirs))
                print(f"  {name}: {ours['delay_ps']:.1f} ps, {ours['energy_fJ']:.2f} fJ; {target.name} "
                      f"{theirs['delay_ps']:.1f} ps, {theirs['energy_fJ']:.2f} fJ", flush=True)
            continue
        kit_target, kit_sites = composite(cell, out_dir)
        adder = getattr(cell.family, "SCORE", "") == "ripple"
        ours = measure(scoring.library_target(cell, netlist), cell.sites, corner, driver,
                       Path(out_dir) / name, carry_node(cell, False) if adder else None)
        theirs = measure(kit_target, kit_sites, corner, driver, Path(out_dir) / kit_target.name,
                         carry_node(cell, True) if adder else None)
        theirs["cells"] = [kit for kit, _ in composite_entries(cell)]
        pairs.append((cell, ours, theirs))
        print(f"  {name}: {ours['delay_ps']:.1f} ps, {ours['energy_fJ']:.2f} fJ; kit "
              f"{theirs['delay_ps']:.1f} ps, {theirs['energy_fJ']:.2f} fJ", flush=True)
    return pairs


def verdict(ours, theirs, key, unit):
    gain = (theirs[key] - ours[key]) / theirs[key] * 100
    if abs(gain) < 0.05:
        return f"equal {unit}"
    return f"{abs(gain):.1f} % {'less' if gain > 0 else 'more'} {unit}"


def report_text(pairs, command, commit):
    lines = ["<!-- reports/cells.md: written by vumaj/compare.py (make compare); do not edit -->", "",
             "# Cells against the kit", "",
             "Each vumaj cell is set beside its nearest kit cell or a composite of kit cells. Both are extracted "
             "with `signoff extract` and simulated at typ_1p20V_25C at the scoring point: each input driven by a "
             "sg13g2_inv_1 whose input sees a 96.6 ps ramp, each output loaded by four sg13g2_inv_1 inputs. Delay "
             "is the slowest arc from a driver's input to an output, energy the mean over every arc and both edges "
             "of the charge that the cell and its drivers draw from VDD, input capacitance the charge through each "
             "pin over a full swing, and leakage the mean over the input states of the static power from VDD. A "
             "composite is a netlist of extracted kit cells with no wire between them, which favours it. The "
             "carry stage of an adder is the middle one's CI to CO delay in three instances chained CO to CI, the "
             "slowest over both edges and every state that propagates the carry. Its ripple path is that of a 16-bit "
             "ripple adder: the first CO through the driver, 14 carry stages and the third instance's CI to S, its CI "
             "driven by the second CO. Each term is the slowest over the states of its own bit, and the path takes "
             "the slower edge of the rippling carry. The carry stage and the ripple path are also given at "
             f"{SLOW}; every other figure is at typ_1p20V_25C.", "",
             "The ripple path is run again on the same extracted netlists with every wiring capacitor removed. "
             "Devices and their junction areas stay as extracted, and so do the driver and load inverters. The "
             "difference between the two runs is the cost of the layout's wiring, given in ps and in % of the path "
             "without wiring. A schematic would be no basis for it, because the kit's device models add their own "
             "parasitic estimate to a schematic. The wiring on CI, the carry node and CO is the sum of the extracted "
             "capacitors with one end on that net in one bit, to a rail or to another net. In a composite the sum "
             "runs through every kit cell on the net, so it holds only the wiring inside the kit cells.", "",
             f"Made by `{command}` at commit {commit}.", "",
             "| Cell | Sites | Area (um2) | Slowest arc (ps) | Energy (fJ) | Input capacitance (fF) | Leakage (pW) |",
             "|---|---|---|---|---|---|---|"]
    notes = []
    held = [(cell, ours, theirs) for cell, ours, theirs in pairs if "reset_ps" in ours]
    pairs = [(cell, ours, theirs) for cell, ours, theirs in pairs if "reset_ps" not in ours]
    for cell, ours, theirs in pairs:
        for figures, label in ((ours, cell.name), (theirs, "kit: " + " + ".join(theirs["cells"]))):
            slowest = figures["slowest"]
            pins = ", ".join(f"{pin} {value:.2f}" for pin, value in figures["capacitance_fF"].items())
            lines.append(f"| {label} | {figures['sites']} | {figures['area_um2']:.3f} | {figures['delay_ps']:.1f} "
                         f"({slowest['pin']} {slowest['pin_edge']} to {slowest['output']} {slowest['output_edge']}) | "
                         f"{figures['energy_fJ']:.2f} | {pins} | {figures['leakage_pW']:.1f} |")
            if "carry_ps" in figures:
                first, stage, last, edge = figures["ripple_terms"]
                lines.append(f"| {label}, carry stage | | | {figures['carry_ps']:.1f} (CI to CO); ripple path of 16 bits "
                             f"{figures['ripple_ps']:.1f} = {first:.1f} + 14 x {stage:.1f} + {last:.1f} "
                             f"(carry {edge}) | | | |")
                first, stage, last, edge = figures["ripple_slow_terms"]
                lines.append(f"| {label}, at {SLOW} | | | {figures['carry_slow_ps']:.1f} (CI to CO); ripple path of "
                             f"16 bits {figures['ripple_slow_ps']:.1f} = {first:.1f} + 14 x {stage:.1f} + {last:.1f} "
                             f"(carry {edge}) | | | |")
                lines += wiring_rows(label, figures)
        notes.append(f"{cell.name} against its kit {'cell' if len(theirs['cells']) == 1 else 'composite'}: "
                     f"{verdict(ours, theirs, 'delay_ps', 'delay')}, {verdict(ours, theirs, 'energy_fJ', 'energy')}, "
                     f"{verdict(ours, theirs, 'area_um2', 'area')}, {verdict(ours, theirs, 'leakage_pW', 'leakage')}"
                     + (f", {verdict(ours, theirs, 'carry_ps', 'carry-stage delay')}, "
                        f"{verdict(ours, theirs, 'ripple_ps', 'ripple-path delay')}, "
                        f"{verdict(ours, theirs, 'ripple_slow_ps', f'ripple-path delay at {SLOW}')}, "
                        f"{verdict(ours, theirs, 'ripple_bare_ps', 'ripple-path delay without wiring')}, "
                        f"{verdict(ours, theirs, 'wiring_ps', 'wiring cost on the ripple path')}"
                        if "carry_ps" in ours else "")
                     + ".")
    lines += [""] + [f"- {note}" for note in notes] + [""]
    if held:
        lines += held_section(held)
    return "\n".join(lines)


def wiring_rows(label, figures):
    """The ripple path without wiring at both corners, its cost, and the wiring on CI, the carry node and CO."""
    needed = ["carry_node", "wiring_fF"] + [f"{key}{suffix}_{unit}" for suffix in ("", "_slow")
                                            for key, unit in (("carry_bare", "ps"), ("ripple_bare", "ps"),
                                                              ("ripple_bare", "terms"), ("wiring", "ps"))]
    missing = [key for key in needed if key not in figures]
    if missing:
        raise CompareError(f"{label}: no {', '.join(missing)} for the ripple path without wiring")
    lines = []
    for suffix, place in (("", ""), ("_slow", f" at {SLOW}")):
        first, stage, last, edge = figures[f"ripple_bare{suffix}_terms"]
        bare = figures[f"ripple_bare{suffix}_ps"]
        cost = figures[f"wiring{suffix}_ps"]
        lines.append(f"| {label}, ripple path without wiring{place} | | | {figures[f'carry_bare{suffix}_ps']:.1f} "
                     f"(CI to CO); ripple path of 16 bits {bare:.1f} = {first:.1f} + 14 x {stage:.1f} + {last:.1f} "
                     f"(carry {edge}); wiring cost {cost:.1f} ps, {cost / bare * 100:.1f} % | | | |")
    nets = ", ".join(f"{net} {value:.2f}" for net, value in figures["wiring_fF"].items())
    lines.append(f"| {label}, wiring on CI, carry node ({figures['carry_node']}), CO (fF) | | | | | {nets} | |")
    return lines


def held_section(held):
    """The C-elements against the tile constructions of kit cells."""
    lines = ["## C-elements", "",
             "Each C-element is set beside the three C-elements of the Chisel Async Test tile (section C Elements), "
             "each built of extracted kit cells from a netlist in `tests/cases/tiles/` with the reset gate that its "
             "first lines name. The delay of A or B to Q is taken with the other input already at the new level; "
             "RESET_B to Q falls from every state that holds Q high and rises on release with A and B high.", "",
             "| Cell | Sites | A to Q (ps) | B to Q (ps) | RESET_B to Q, rise and fall (ps) | Energy (fJ) | "
             "Input capacitance (fF) | Leakage (pW) |",
             "|---|---|---|---|---|---|---|---|"]
    seen = set()
    notes = []
    for cell, ours, theirs in held:
        for figures in ([ours] if cell.name not in seen else []) + [theirs]:
            pins = ", ".join(f"{pin} {value:.2f}" for pin, value in figures["capacitance_fF"].items())
            delays = figures["pin_delay_ps"]
            missing = [pin for pin in ("A", "B") if pin not in delays]
            if missing:
                raise CompareError(f"{figures['name']}: no arc from {', '.join(missing)}")
            lines.append(f"| {figures['name']} | {figures['sites']} | {delays['A']:.1f} | {delays['B']:.1f} "
                         f"| {figures['reset_ps']['rise']:.1f}, {figures['reset_ps']['fall']:.1f} | "
                         f"{figures['energy_fJ']:.2f} | {pins} | {figures['leakage_pW']:.1f} |")
        seen.add(cell.name)
        notes.append(f"{cell.name} against {theirs['name']}: {verdict(ours, theirs, 'delay_ps', 'delay')}, "
                     f"{verdict(ours, theirs, 'reset_worst_ps', 'RESET_B to Q delay')}, "
                     f"{verdict(ours, theirs, 'energy_fJ', 'energy')}, {verdict(ours, theirs, 'area_um2', 'area')}, "
                     f"{verdict(ours, theirs, 'leakage_pW', 'leakage')}.")
    return lines + [""] + [f"- {note}" for note in notes] + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare library cells with their kit cells or composites.")
    parser.add_argument("cells", nargs="*", help="default: every cell whose family names a composite")
    parser.add_argument("--out", default=str(ROOT / "reports" / "cells.md"))
    args = parser.parse_args(argv)
    try:
        names = args.cells or [cell.name for cell in cells.library()
                               if getattr(cell.family, "COMPOSITE", None) or getattr(cell.family, "TILES", None)]
        pairs = compare(names)
        command = "make compare" if not args.cells else "python -m vumaj.compare " + " ".join(args.cells)
        Path(args.out).write_text(report_text(pairs, command, files.commit(["vumaj", "cells", "template"])))
        print(f"  {cells.shown(args.out)}")
    except (CompareError, cells.CellError, extract.ExtractError, scoring.ScoringError, sim.SimError,
            logic.LogicError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
