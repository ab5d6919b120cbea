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

# Two FA_X1 points: the first has the faster ripple path, the second the faster slowest arc
VARIANTS = {
    1: {"wn_c": 0.56, "wp_c": 0.99, "nf_c": 1, "wn_o": 0.74, "wp_o": 0.99, "nf_o": 2, "wn_x": 0.30, "wp_x": 0.30,
        "wn_i": 0.30, "wp_i": 0.30, "wn_s": 0.30, "wp_s": 0.30},
    2: {"wn_c": 0.40, "wp_c": 0.60, "nf_c": 1, "wn_o": 0.74, "wp_o": 0.99, "nf_o": 2, "wn_x": 0.61, "wp_x": 0.65,
        "wn_i": 0.40, "wp_i": 0.65, "wn_s": 0.61, "wp_s": 0.65},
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
