"""Schematic writer tests."""

import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

from vumaj import cells, schematic
from vumaj.cells import CellError

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "cells" / "xor2" / "XOR2_X1.toml"
MODELS = {"sg13_lv_nmos": ("n", "VSS"), "sg13_lv_pmos": ("p", "VDD")}

# Load the case writer from its source file
spec = importlib.util.spec_from_file_location("build_cases", Path(__file__).parent / "cases" / "build_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def microns(text):
    match = re.fullmatch(r"([0-9.]+)u", text)
    assert match, f"'{text}' is not a length in um"
    return float(match.group(1))


def parse(text, source):
    """Ports and devices of the one subcircuit in a SPICE text."""
    ports = None
    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source} line {number}: {line}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            assert ports is None, f"{where}: second subcircuit"
            ports = words[2:]
        elif words[0] == ".ends":
            assert ports is not None, f"{where}: .ends before .subckt"
        elif words[0].startswith("X"):
            name, drain, gate, source_net, bulk, model = words[:6]
            parameters = dict(word.split("=", 1) for word in words[6:])
            assert model in MODELS, f"{where}: model {model} is not a kit low-voltage MOSFET"
            devices.append({"name": name, "kind": MODELS[model][0], "model": model, "drain": drain,
                            "gate": gate, "source": source_net, "bulk": bulk, **parameters})
        else:
            raise AssertionError(f"{where}: not understood")
    assert ports is not None, f"{source}: no .subckt"
    return ports, devices


# XOR2_X1

@pytest.fixture(scope="module")
def xor2():
    return cells.cell("XOR2_X1")


@pytest.fixture(scope="module")
def written(xor2, tmp_path_factory):
    path = schematic.write(xor2, tmp_path_factory.mktemp("schematic"))
    return parse(path.read_text(), path)


def test_ports(written):
    print("\nschematic: XOR2_X1 ports")
    ports, _ = written
    print(f"  {' '.join(ports)}")
    assert ports == ["A", "B", "Y", "VDD", "VSS"]


def test_devices(written):
    print("\nschematic: XOR2_X1 devices")
    _, devices = written
    with SIZES.open("rb") as stream:
        sizes = tomllib.load(stream)["sizes"]
    stages = {"XMN1": "wn_nor", "XMN2": "wn_nor", "XMP1": "wp_nor", "XMP2": "wp_nor",
              "XMN3": "wn_out", "XMN4": "wn_out", "XMN5": "wn_out", "XMP3": "wp_out", "XMP4": "wp_out",
              "XMP5": "wp_out"}
    assert len(devices) == 10
    assert sorted(device["name"] for device in devices) == sorted(stages)
    for device in devices:
        kind, bulk = MODELS[device["model"]]
        symbol = stages[device["name"]]
        assert symbol.startswith("w" + kind), f"{device['name']}: {kind}MOS sized by {symbol}"
        assert device["bulk"] == bulk, f"{device['name']}: bulk {device['bulk']}"
        assert microns(device["l"]) == pytest.approx(0.13), f"{device['name']}: l={device['l']}"
        fingers = sizes["nf_out"] if symbol.endswith("_out") else 1
        assert microns(device["w"]) == pytest.approx(sizes[symbol] * fingers), f"{device['name']}: w={device['w']}"
        assert device["ng"] == str(fingers) and device["m"] == "1"
    counts = {kind: sum(device["kind"] == kind for device in devices) for kind in "np"}
    print(f"  {counts['n']} NMOS and {counts['p']} PMOS at {sizes}")
    assert counts == {"n": 5, "p": 5}


# Family faults

@pytest.mark.parametrize("case, edits, words", [
    ("unused_port",
     [('PORTS = ["A", "B", "Y", "VDD", "VSS"]', 'PORTS = ["A", "B", "C", "Y", "VDD", "VSS"]'),
      ('INPUTS = ["A", "B"]', 'INPUTS = ["A", "B", "C"]')],
     "port C reaches no device"),
    ("repeated_device", [('Device("MN2", ', 'Device("MN1", ')], "device MN1 appears twice"),
])
def test_family_fault(tmp_path, case, edits, words):
    print(f"\nschematic: family case {case}")
    tree = cases.write_family(tmp_path, edits=edits)
    cell = cells.cell("XOR2_X1", cells_dir=tree)
    out_dir = tmp_path / "out"
    with pytest.raises(CellError) as caught:
        schematic.write(cell, out_dir)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert str(tree / "xor2" / "xor2.py") in message and words in message
    assert not (out_dir / "XOR2_X1.spice").exists()
