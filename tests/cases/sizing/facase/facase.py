# FA case family for the sizing tests

from pathlib import Path

from vumaj import cells

# Draw every variant with the library's own FA recipe
ADDER = cells.load_family(Path(__file__).resolve().parents[4] / "cells" / "fa")

CELLS = ["FACASE_X1"]
PORTS = ADDER.PORTS
INPUTS = ADDER.INPUTS
OUTPUTS = ADDER.OUTPUTS
FUNCTIONS = ADDER.FUNCTIONS
SYMBOLS = ["variant"]
BACKEND = "kdb"
SCORE = "ripple"
SITE_BUDGET = 24

# Two points of the FA_X1 grid: the first has the faster ripple path, the second the faster slowest arc
VARIANTS = {
    1: {"wn_c": 0.46, "wp_c": 0.99, "nf_c": 1, "wn_s": 0.30, "wp_s": 0.40, "wn_o": 0.56, "wp_o": 0.99, "nf_o": 1},
    2: {"wn_c": 0.61, "wp_c": 0.75, "nf_c": 1, "wn_s": 0.30, "wp_s": 0.40, "wn_o": 0.56, "wp_o": 0.99, "nf_o": 1},
}
GRID = {"variant": [1, 2]}


def sizes_of(sizes):
    return VARIANTS[sizes["variant"]]


def sites(sizes):
    return ADDER.sites(sizes_of(sizes))


def devices(sizes):
    return ADDER.devices(sizes_of(sizes))


def layout(canvas, sizes):
    return ADDER.layout(canvas, sizes_of(sizes))
