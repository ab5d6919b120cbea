"""Cell families for the Verilog writer tests."""

from pathlib import Path

FAMILY = '''# {name} case family

CELLS = {cells!r}
PORTS = {ports!r}
INPUTS = {inputs!r}
OUTPUTS = {outputs!r}
FUNCTIONS = {functions!r}
SYMBOLS = []
BACKEND = "kdb"


def devices(sizes):
    return []


def layout(canvas, sizes):
    return canvas
'''

# Families that use every operator the writer accepts
GOOD = {
    "casefa": {
        "cells": ["CASEFA_X1"],
        "ports": ["A", "B", "CI", "S", "CO", "VDD", "VSS"],
        "inputs": ["A", "B", "CI"],
        "outputs": ["S", "CO"],
        "functions": {"S": "A ^ B ^ CI", "CO": "(A & B) | (A & CI) | (B & CI)"},
    },
    "caseprec": {
        "cells": ["CASEPREC_X1", "CASEPREC_X2"],
        "ports": ["VDD", "D", "C", "B", "A", "VSS", "Y", "Z"],
        "inputs": ["A", "B", "C", "D"],
        "outputs": ["Y", "Z"],
        "functions": {"Y": "A | B & C ^ D", "Z": "!A & ~(B ^ C) | 1'b0 ^ (D & 1'b1)"},
    },
    "casexnor": {
        "cells": ["CASEXNOR_X1"],
        "ports": ["A", "B", "Y", "VDD", "VSS"],
        "inputs": ["A", "B"],
        "outputs": ["Y"],
        "functions": {"Y": "~(A ^ B)"},
    },
}

# Faults in a family and what the message must say
BASE = GOOD["casexnor"]
BAD = {
    "unknown_pin": ({**BASE, "functions": {"Y": "A ^ Q"}}, "names the unknown pin Q"),
    "output_in_function": ({**BASE, "functions": {"Y": "A ^ Y"}}, "names the output Y"),
    "no_function": ({**BASE, "functions": {}}, "no function for output Y"),
    "extra_function": ({**BASE, "functions": {"Y": "A", "Q": "B"}}, "function for Q, which is not an output"),
    "garbled": ({**BASE, "functions": {"Y": "A + B"}}, "cannot read '+ B'"),
    "dangling": ({**BASE, "functions": {"Y": "A ^"}}, "ends too early"),
    "unbalanced": ({**BASE, "functions": {"Y": "(A ^ B"}}, "missing ')'"),
    "empty": ({**BASE, "functions": {"Y": "  "}}, "is empty"),
    "port_list": ({**BASE, "ports": ["A", "B", "C", "Y", "VDD", "VSS"]}, "differ from INPUTS and OUTPUTS"),
}


def write_cells(directory, families):
    """Folders of FAMILY/FAMILY.py with a size file for each cell."""
    directory = Path(directory)
    for name, spec in families.items():
        folder = directory / name
        folder.mkdir(parents=True)
        (folder / f"{name}.py").write_text(FAMILY.format(name=name, **spec))
        for cell in spec["cells"]:
            (folder / f"{cell}.toml").write_text("[sizes]\n")
    return directory
