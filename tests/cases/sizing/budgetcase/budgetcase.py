# Site budget case family for the sizing tests

from vumaj import cells
from vumaj.layout import kdb

# Draw every variant with the library's own XOR2 recipe
XOR2 = cells.load_family(cells.CELLS_DIR / "xor2")

CELLS = ["BUDGETCASE_X1"]
PORTS = XOR2.PORTS
INPUTS = XOR2.INPUTS
OUTPUTS = XOR2.OUTPUTS
FUNCTIONS = XOR2.FUNCTIONS
COMPOSITE = XOR2.COMPOSITE
SYMBOLS = ["variant"]
BACKEND = "kdb"
SITE_BUDGET = 24
ENERGY_BOUND = "composite"
GRID = {"variant": [1]}

REFERENCE = {"wn_nor": 0.54, "wp_nor": 1.00, "wn_out": 0.54, "wp_out": 1.00, "nf_out": 1}

# Each variant gives XOR2 sizes, and the sites that sites() reports where it does not ask the XOR2 recipe
# Variant 2 sits exactly at the budget with a finger count that is never wired, variant 3 is one site
# over it, variant 4 has an AOI21 NMOS too narrow for a contact, and variant 5 a count that is no
# whole number.
VARIANTS = {
    1: {"sizes": REFERENCE},
    2: {"sizes": REFERENCE, "sites": 24, "wired": False},
    3: {"sizes": REFERENCE, "sites": 25},
    4: {"sizes": dict(REFERENCE, wn_out=0.2)},
    5: {"sizes": dict(REFERENCE, nf_out=1.5)},
}


def variant(sizes):
    return VARIANTS[sizes["variant"]]


def sites(sizes):
    chosen = variant(sizes)
    return chosen["sites"] if "sites" in chosen else XOR2.sites(chosen["sizes"])


def devices(sizes):
    return XOR2.devices(variant(sizes)["sizes"])


def layout(canvas, sizes):
    chosen = variant(sizes)
    if not chosen.get("wired", True):
        raise kdb.FingerError(f"{canvas.name}: nf_out = 3 cannot be wired, the row has no track for a third finger")
    return XOR2.layout(canvas, chosen["sizes"])
