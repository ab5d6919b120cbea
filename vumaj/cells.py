# Cell families and their sizes

import importlib.util
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "cells"


class CellError(Exception):
    pass


def shown(path):
    """A path relative to the repository where it lies inside it."""
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


@dataclass(frozen=True)
class Device:
    name: str
    kind: str          # "n" or "p"
    drain: str
    gate: str
    source: str
    width: float       # um
    fingers: int = 1
    length: float = 0.13

    @property
    def model(self):
        return {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}[self.kind]

    @property
    def bulk(self):
        return {"n": "VSS", "p": "VDD"}[self.kind]


FINGERS = "nf_"


def is_fingers(symbol):
    """A finger count symbol, such as nf_c beside wn_c."""
    return symbol.startswith(FINGERS)


def finger_problem(value):
    """Why a value is no finger count, or None."""
    if isinstance(value, bool) or not isinstance(value, int):
        return "is not a whole number"
    if value < 1:
        return "is below 1"
    return None


def sites(family, sizes):
    """Width in sites of a family's cell at these sizes."""
    if hasattr(family, "sites"):
        return family.sites(sizes)
    return family.SITES


@dataclass
class Cell:
    name: str
    family: object
    folder: Path
    sizes: dict
    sizes_file: Path

    @property
    def ports(self):
        return list(self.family.PORTS)

    @property
    def sites(self):
        return sites(self.family, self.sizes)

    def devices(self):
        return self.family.devices(self.sizes)


def load_family(folder):
    """Import cells/FAMILY/FAMILY.py as a module."""
    folder = Path(folder)
    source = folder / f"{folder.name}.py"
    if not source.is_file():
        raise CellError(f"{source}: family source is missing")
    spec = importlib.util.spec_from_file_location(f"vumaj_family_{folder.name}", source)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise CellError(f"{source}: cannot be loaded ({error})") from error
    for attribute in ("CELLS", "PORTS", "INPUTS", "OUTPUTS", "FUNCTIONS", "SYMBOLS", "BACKEND",
                      "devices", "layout"):
        if not hasattr(module, attribute):
            raise CellError(f"{source}: family has no {attribute}")
    module.SOURCE = source
    return module


def families(cells_dir=CELLS_DIR):
    found = {}
    for folder in sorted(Path(cells_dir).iterdir()):
        if folder.is_dir() and (folder / f"{folder.name}.py").is_file():
            family = load_family(folder)
            for name in family.CELLS:
                found[name] = (family, folder)
    return found


def read_sizes(path, family):
    """The size symbols of one cell, with every symbol of its family present and positive."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"{path}: size file is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CellError(f"{path}: cannot be read as TOML ({error})") from error
    sizes = data.get("sizes")
    if not isinstance(sizes, dict):
        raise CellError(f"{path}: has no [sizes] table")
    for symbol in family.SYMBOLS:
        if symbol not in sizes:
            raise CellError(f"{path}: size symbol {symbol} is missing")
        value = sizes[symbol]
        if is_fingers(symbol):
            problem = finger_problem(value)
            if problem:
                raise CellError(f"{path}: finger count {symbol} = {value!r} {problem}")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CellError(f"{path}: size symbol {symbol} = {value!r} is not a positive number")
    unknown = sorted(set(sizes) - set(family.SYMBOLS))
    if unknown:
        raise CellError(f"{path}: unknown size symbols {', '.join(unknown)}")
    return {symbol: sizes[symbol] for symbol in family.SYMBOLS}


def cell(name, cells_dir=CELLS_DIR):
    found = families(cells_dir)
    if name not in found:
        raise CellError(f"{cells_dir}: no family lists the cell {name}")
    family, folder = found[name]
    sizes_file = folder / f"{name}.toml"
    return Cell(name, family, folder, read_sizes(sizes_file, family), sizes_file)


def library(cells_dir=CELLS_DIR):
    """Every cell that a family lists, in name order."""
    return [cell(name, cells_dir) for name in sorted(families(cells_dir))]
