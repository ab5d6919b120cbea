# FA family

import math

from vumaj.cells import Device, finger_problem
from vumaj.layout import kdb

CELLS = ["FA_X1"]
PORTS = ["A", "B", "CI", "S", "CO", "VDD", "VSS"]
INPUTS = ["A", "B", "CI"]
OUTPUTS = ["S", "CO"]
FUNCTIONS = {"S": "A ^ B ^ CI", "CO": "(A & B) | (A & CI) | (B & CI)"}
SYMBOLS = ["wn_c", "wp_c", "nf_c", "wn_o", "wp_o", "nf_o", "wn_x", "wp_x", "wn_i", "wp_i", "wn_s", "wp_s"]
BACKEND = "kdb"
SCORE = "ripple"

# A to S passes four gates, up to 0.47 ns at typ_1p20V_25C in the sizing bench, so the
# characterisation windows settle for 1.2 ns at no load instead of 0.4 ns
SETTLE_NS = 1.2

# The fastest ripple path among the front points whose energy is at most the composite's
ENERGY_BOUND = "composite"

# Sizing grid in um, 2 x 2 x 2 x 3 x 2 = 48 points
# The NOR2 of the S stage is drawn at 0.30 um, one contact with its enclosure, because each of its
# NMOS devices has a contacted side of its own. Three CO inverter fingers need 25 sites, so those
# 16 points are recorded as over the budget and never drawn.
GRID = {
    "wn_c": [0.56, 0.61],
    "wp_c": [0.91, 0.99],
    "nf_c": [1],
    "wn_o": [0.64, 0.74],
    "wp_o": [0.99],
    "nf_o": [1, 2, 3],
    "wn_x": [0.30],
    "wp_x": [0.40],
    "wn_i": [0.30],
    "wp_i": [0.30],
    "wn_s": [0.40, 0.50],
    "wp_s": [0.60],
}

# Node between the carry gate and the CO inverter, here and in the kit composite
CARRY_NODE = "co_b"
COMPOSITE_CARRY_NODE = "abc_b"

# Kit composite: S = xor2(xor2(A, B), CI), CO = nand(nand(A, B), o21ai(A, B, CI))
COMPOSITE = [
    ("sg13g2_xor2_1", {"A": "A", "B": "B", "X": "ab_x"}),
    ("sg13g2_xor2_1", {"A": "ab_x", "B": "CI", "X": "S"}),
    ("sg13g2_nand2_1", {"A": "A", "B": "B", "Y": "ab_b"}),
    ("sg13g2_o21ai_1", {"A1": "A", "A2": "B", "B1": "CI", "Y": "abc_b"}),
    ("sg13g2_nand2_1", {"A": "ab_b", "B": "abc_b", "Y": "CO"}),
]

NAME = "FA_X1"
SITE = 480
SITE_BUDGET = 24
HALF = kdb.CONT // 2
PAD_HALF = HALF + kdb.CONT_POLY_ENC
WIRE = kdb.M1_WIDTH
SPACE = kdb.M1_SPACE
PIN_HEIGHT = kdb.VIA1_LANDING[1]
PIN_LENGTH = 420 + kdb.VIA1_LANDING[0]
BULGE = PIN_HEIGHT - WIRE
GATE = kdb.GATE_L
PAD_METAL = HALF + kdb.M1_ENDCAP
# Contact centre to gate edge, and to the end of its diffusion
STEP = HALF + kdb.CONT_GATE
END = HALF + kdb.CONT_ACT_ENC
# Gate to gate across a contact, and across a node without one
PITCH = GATE + 2 * STEP
SERIES = GATE + kdb.POLY_SPACE
# Act.c, diffusion beyond a gate
SOURCE_DRAIN = 230
# Activ starts 0.11 um into the cell
EDGE = 110
# Offset of the B5 and A4 pads from their gates, so each pad keeps Gat.b from the other gate
ASIDE = PAD_HALF + kdb.POLY_SPACE + GATE // 2 - SERIES
# Extra room before the carry CI gate, so its pad keeps Gat.b diagonally from the A4 pad
CI_CLEAR = 35
# A riser between two pads on the lower input tracks stands this far left of the gate centre
RISE = 100


def devices(sizes):
    """Mirror carry gate, CO inverter, and two XOR2 of a NOR2 into an AOI21."""
    wn_c, wp_c, nf_c = sizes["wn_c"], sizes["wp_c"], sizes["nf_c"]
    wn_o, wp_o, nf_o = sizes["wn_o"], sizes["wp_o"], sizes["nf_o"]
    wn_x, wp_x = sizes["wn_x"], sizes["wp_x"]
    wn_i, wp_i = sizes["wn_i"], sizes["wp_i"]
    wn_s, wp_s = sizes["wn_s"], sizes["wp_s"]
    return [
        # Carry stage pull-down to co_b
        Device("MN1", "n", "carry_n", "A", "VSS", wn_c * nf_c, nf_c),
        Device("MN2", "n", "carry_n", "B", "VSS", wn_c * nf_c, nf_c),
        Device("MN3", "n", "co_b", "CI", "carry_n", wn_c * nf_c, nf_c),
        Device("MN4", "n", "co_b", "A", "series_n", wn_c),
        Device("MN5", "n", "series_n", "B", "VSS", wn_c),

        # Carry stage pull-up, the same network
        Device("MP1", "p", "carry_p", "A", "VDD", wp_c * nf_c, nf_c),
        Device("MP2", "p", "carry_p", "B", "VDD", wp_c * nf_c, nf_c),
        Device("MP3", "p", "co_b", "CI", "carry_p", wp_c * nf_c, nf_c),
        Device("MP4", "p", "co_b", "A", "series_p", wp_c),
        Device("MP5", "p", "series_p", "B", "VDD", wp_c),

        # CO inverter
        Device("MN6", "n", "CO", "co_b", "VSS", wn_o * nf_o, nf_o),
        Device("MP6", "p", "CO", "co_b", "VDD", wp_o * nf_o, nf_o),

        # p = A ^ B, NOR2 to nor
        Device("MN7", "n", "nor", "B", "VSS", wn_x),
        Device("MN8", "n", "nor", "A", "VSS", wn_x),
        Device("MP7", "p", "nor_p", "B", "VDD", wp_x),
        Device("MP8", "p", "nor", "A", "nor_p", wp_x),

        # p = A ^ B, AOI21 to p
        Device("MN9", "n", "and_n", "B", "VSS", wn_x),
        Device("MN10", "n", "p", "A", "and_n", wn_x),
        Device("MN11", "n", "p", "nor", "VSS", wn_x),
        Device("MP9", "p", "pull_p", "B", "VDD", wp_x),
        Device("MP10", "p", "pull_p", "A", "VDD", wp_x),
        Device("MP11", "p", "p", "nor", "pull_p", wp_x),

        # S = p ^ CI, NOR2 to nor2
        Device("MN12", "n", "nor2", "p", "VSS", wn_i),
        Device("MN13", "n", "nor2", "CI", "VSS", wn_i),
        Device("MP12", "p", "nor2_p", "p", "VDD", wp_i),
        Device("MP13", "p", "nor2", "CI", "nor2_p", wp_i),

        # S = p ^ CI, AOI21 to S with CI next to S
        Device("MN14", "n", "and2_n", "p", "VSS", wn_s),
        Device("MN15", "n", "S", "CI", "and2_n", wn_s),
        Device("MN16", "n", "S", "nor2", "VSS", wn_s),
        Device("MP14", "p", "pull2_p", "p", "VDD", wp_s),
        Device("MP15", "p", "pull2_p", "CI", "VDD", wp_s),
        Device("MP16", "p", "S", "nor2", "pull2_p", wp_s),
    ]


def xor_columns(x, left, extra=0):
    """Gate left edges g0..g4 and contacts c0..c5 of one XOR2 whose diffusion starts at left.

    The PMOS breaks between g1 and g2, so c2 is the NOR2 contact and c2b the AOI21 one.
    """
    x["c0"] = left + END
    x["g0"] = x["c0"] + STEP
    x["c1"] = x["g0"] + GATE + STEP
    x["g1"] = x["c1"] + STEP
    x["c2"] = x["g1"] + GATE + STEP
    x["c2b"] = x["c2"] + END + kdb.ACT_SPACE + END
    x["g2"] = x["c2b"] + STEP
    x["c3"] = x["g2"] + GATE + STEP
    x["g3"] = x["c3"] + STEP
    x["c4"] = x["g3"] + GATE + STEP
    x["g4"] = x["c4"] + STEP
    x["c5"] = x["g4"] + GATE + STEP + extra
    x["right"] = x["c5"] + END
    return x


def columns(nf_o):
    """Gate left edges and contact centres along the row, in nm, per stage."""
    # A CO contact at the left end keeps its Metal1 kdb.PIN_SIDE from the side
    first = EDGE + END if nf_o % 2 == 0 else max(EDGE + END, kdb.PIN_SIDE + HALF)
    inverter = {"contacts": [first + index * PITCH for index in range(nf_o)]}
    inverter["gates"] = [contact + STEP for contact in inverter["contacts"]]
    inverter["co"] = [contact for index, contact in enumerate(inverter["contacts"]) if (nf_o - index) % 2]
    inverter["vss"] = [contact for index, contact in enumerate(inverter["contacts"]) if not (nf_o - index) % 2]

    # co_b meets its inverter pad one space right of the CO pin and the CO contacts
    pin_right = max(kdb.PIN_SIDE + PIN_LENGTH, max(inverter["co"]) + HALF)
    inverter["pin"] = (kdb.PIN_SIDE, pin_right)
    turn = pin_right + SPACE + HALF
    inverter["turn"] = turn

    # The B5 pad keeps M1.b from the co_b riser
    carry = {}
    carry["b5"] = turn + HALF + SPACE + PAD_METAL + ASIDE - GATE // 2
    carry["vss1"] = carry["b5"] - STEP
    carry["a4"] = carry["b5"] + SERIES
    carry["co_b"] = carry["a4"] + GATE + STEP
    carry["ci"] = carry["co_b"] + STEP + CI_CLEAR
    carry["cn1"] = carry["ci"] + GATE + STEP
    carry["a"] = carry["cn1"] + STEP
    carry["vss2"] = carry["a"] + GATE + STEP
    carry["b"] = carry["vss2"] + STEP
    carry["cn2"] = carry["b"] + GATE + STEP
    carry["right"] = carry["cn2"] + END

    # S leaves on a riser one Metal1 space right of the pads of the last gate
    sum_p = xor_columns({}, carry["right"] + kdb.ACT_SPACE)
    sum_s = xor_columns({}, sum_p["right"] + kdb.ACT_SPACE, PAD_METAL + SPACE + HALF - (GATE // 2 + STEP))
    return inverter, carry, sum_p, sum_s


def needed(nf_o):
    """Row length in nm, with the S riser and pin kdb.PIN_SIDE from the right side."""
    *_, sum_s = columns(nf_o)
    return max(sum_s["right"] + EDGE, sum_s["c5"] + HALF + kdb.PIN_SIDE)


def sites(sizes):
    """Least whole number of sites for the row at these finger counts."""
    nf_c, nf_o = sizes["nf_c"], sizes["nf_o"]
    if nf_c != 1:
        raise kdb.FingerError(f"{NAME}: nf_c = {nf_c!r} cannot be wired, because a second carry finger puts co_b "
                              f"at both ends of the carry strip")
    if finger_problem(nf_o):
        raise kdb.FingerError(f"{NAME}: finger count nf_o = {nf_o!r} {finger_problem(nf_o)}")
    return math.ceil(needed(nf_o) / SITE)


def rows(bounds):
    """Bottom edges of the Metal1 tracks across the cell, in nm.

    The B and A tracks have a pin bulge above them, and the CI pin bulges down into the same gap as A.
    """
    y = {}
    y["vss"] = bounds["n_low"] + kdb.CONT_ACT_ENC
    y["vdd"] = bounds["p_high"] - kdb.CONT_ACT_ENC - kdb.CONT
    y["strap_n"] = y["vss"] + kdb.CONT + SPACE
    y["b"] = y["strap_n"] + WIRE + SPACE
    y["a"] = y["b"] + WIRE + SPACE + BULGE
    y["ci"] = y["a"] + WIRE + SPACE + BULGE
    y["high"] = y["ci"] + WIRE + SPACE
    y["strap_p"] = y["high"] + WIRE + SPACE
    return y


def nm(sizes, symbol):
    return round(sizes[symbol] * 1000)


def bands(bounds):
    """Least and greatest width of each width symbol in nm, with the reason for the greatest."""
    y = rows(bounds)
    n_low, p_high = bounds["n_low"], bounds["p_high"]
    clear = HALF + kdb.POLY_CONT_ACT
    least = kdb.CONT + 2 * kdb.CONT_ACT_ENC
    under_b = (y["b"] + WIRE // 2 - clear - n_low, "the gate contacts on the B track need it narrower")
    over_high = (p_high - (y["high"] + WIRE // 2 + clear), "the contacts on the high track need it narrower")
    return {
        "wn_c": (least, *under_b),
        "wp_c": (least, p_high - (y["ci"] + WIRE // 2 + clear), "the CI contacts below the PMOS need it narrower"),
        "wn_o": (least, bounds["n_high"] - n_low, "it leaves the NMOS band"),
        "wp_o": (least, p_high - (y["ci"] + WIRE // 2 + clear), "the co_b contact below the PMOS needs it narrower"),
        "wn_x": (least, *under_b),
        "wp_x": (least, *over_high),
        "wn_i": (least, *under_b),
        "wp_i": (least, *over_high),
        "wn_s": (least, *under_b),
        "wp_s": (least, *over_high),
    }


def check(canvas, bounds, widths):
    for symbol, (least, greatest, reason) in bands(bounds).items():
        width = widths[symbol]
        if width < least:
            raise kdb.LayoutError(f"{canvas.name}: {symbol} = {width} nm is narrower than one contact with its "
                                  f"enclosure ({least} nm)")
        if width > greatest:
            raise kdb.LayoutError(f"{canvas.name}: {symbol} = {width} nm is wider than {greatest} nm, "
                                  f"because {reason}")


def gate_contact(canvas, x, y, metal=True):
    """A contact centred on (x, y) in a poly pad, with a Metal1 pad unless a track covers it."""
    canvas.poly(x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF)
    canvas.contact(x, y)
    if metal:
        canvas.m1(x - PAD_METAL, y - HALF, x + PAD_METAL, y + HALF)


def rail_contact(canvas, x, y, rail):
    """One contact on a diffusion column tied to its rail, its endcaps along the row."""
    canvas.contact(x, y + HALF)
    canvas.m1(x - PAD_METAL, y, x + PAD_METAL, y + kdb.CONT)
    low, high = (0, y) if rail == "VSS" else (y + kdb.CONT, canvas.height)
    canvas.m1(x - HALF, low, x + HALF, high)


def track(canvas, x1, x2, bottom):
    canvas.m1(x1, bottom, x2, bottom + WIRE)


def riser(canvas, x, bottom, top):
    canvas.m1(x - HALF, bottom, x + HALF, top)


class Row:
    """Contact helpers that know the diffusion edges and the strap tracks."""

    def __init__(self, canvas, bounds, y):
        self.canvas = canvas
        self.n_low = bounds["n_low"]
        self.p_high = bounds["p_high"]
        self.y = y

    def n_strap(self, x, top):
        """NMOS contacts joined to the strap over the NMOS."""
        limit = self.y["strap_n"] + WIRE - kdb.M1_ENDCAP
        low, _ = self.canvas.contact_column(x, self.n_low + kdb.CONT_ACT_ENC, min(top - kdb.CONT_ACT_ENC, limit))
        riser(self.canvas, x, low, self.y["strap_n"] + WIRE)

    def p_down(self, x, bottom, level):
        """PMOS contacts above a track, joined down to it."""
        floor = self.y[level] + kdb.M1_ENDCAP
        _, high = self.canvas.contact_column(x, max(bottom + kdb.CONT_ACT_ENC, floor), self.p_high - kdb.CONT_ACT_ENC)
        riser(self.canvas, x, self.y[level], high)

    def n_full(self, x, top):
        return self.canvas.contact_column(x, self.n_low + kdb.CONT_ACT_ENC, top - kdb.CONT_ACT_ENC)

    def p_full(self, x, bottom):
        return self.canvas.contact_column(x, bottom + kdb.CONT_ACT_ENC, self.p_high - kdb.CONT_ACT_ENC)

    def rails(self, x, n=True, p=True):
        if n:
            rail_contact(self.canvas, x, self.y["vss"], "VSS")
        if p:
            rail_contact(self.canvas, x, self.y["vdd"], "VDD")


def draw_xor(canvas, row, x, widths, centre, levels):
    """One XOR2 on its columns: the first input on g0 and g2, the second on g1 and g3, nor on g4.

    levels names the tracks of the first input, the second input and the low nor pad. The nor node
    meets its gate from the NMOS on the low pad and from the PMOS on the high track. Returns the
    gate centres.
    """
    y = row.y
    first, second, low = levels
    wn_nor, wp_nor, wn_aoi, wp_aoi = widths
    n_low, p_high = row.n_low, row.p_high
    n_top = {"nor": n_low + wn_nor, "aoi": n_low + wn_aoi}
    p_bottom = {"nor": p_high - wp_nor, "aoi": p_high - wp_aoi}
    middle = {name: x[name] + GATE // 2 for name in ("g0", "g1", "g2", "g3", "g4")}

    # Draw the diffusion
    # The NMOS is one strip whose two boxes overlap at c2, the PMOS breaks after c2.
    canvas.activ(x["c0"] - END, n_low, x["g2"] - kdb.POLY_ACT, n_top["nor"])
    canvas.activ(x["g1"] + GATE + kdb.POLY_ACT, n_low, x["right"], n_top["aoi"])
    canvas.activ(x["c0"] - END, p_bottom["nor"], x["c2"] + END, p_high)
    canvas.activ(x["c2b"] - END, p_bottom["aoi"], x["right"], p_high)
    for name in middle:
        canvas.gate(x[name], n_low - kdb.POLY_ENDCAP, p_high + kdb.POLY_ENDCAP)

    # Tie the sources to the rails
    for name in ("c0", "c2", "c5"):
        row.rails(x[name], p=False)
    for name in ("c0", "c3"):
        row.rails(x[name], n=False)

    # Join nor from the NMOS on the low pad and from the PMOS on the high track
    # The NMOS side rises past the end of the first input's track.
    rise = middle["g3"] - RISE
    row.n_strap(x["c1"], n_top["nor"])
    track(canvas, x["c1"] - HALF, rise + HALF, y["strap_n"])
    riser(canvas, rise, y["strap_n"], y[low] + WIRE)
    track(canvas, rise - HALF, middle["g4"] + PAD_METAL, y[low])
    gate_contact(canvas, middle["g4"], centre[low], metal=False)
    row.p_down(x["c2"], p_bottom["nor"], "high")
    track(canvas, x["c2"] - HALF, middle["g4"] + PAD_METAL, y["high"])
    gate_contact(canvas, middle["g4"], centre["high"], metal=False)

    # Strap the AOI21 pull-up node
    row.p_down(x["c2b"], p_bottom["aoi"], "strap_p")
    row.p_down(x["c4"], p_bottom["aoi"], "strap_p")
    track(canvas, x["c2b"] - HALF, x["c4"] + HALF, y["strap_p"])

    # Contact the input gates, the tracks come later
    for level, names in ((first, ("g0", "g2")), (second, ("g1", "g3"))):
        for name in names:
            gate_contact(canvas, middle[name], centre[level], metal=False)
    return middle


def layout(canvas, sizes):
    """CO inverter, carry stage, p stage and S stage on one diffusion row."""
    # Refuse a row over the budget
    count = sites(sizes)
    if count > SITE_BUDGET:
        raise kdb.LayoutError(f"{canvas.name}: nf_o = {sizes['nf_o']} needs {count} sites, over the budget of "
                              f"{SITE_BUDGET}")
    widths = {symbol: nm(sizes, symbol) for symbol in SYMBOLS if not symbol.startswith("nf_")}
    kdb.finger_width(canvas.name, sizes, "wn_c", "nf_c")
    kdb.finger_width(canvas.name, sizes, "wp_c", "nf_c")
    kdb.finger_width(canvas.name, sizes, "wn_o", "nf_o")
    kdb.finger_width(canvas.name, sizes, "wp_o", "nf_o")
    canvas.frame()
    bounds = canvas.limits()
    check(canvas, bounds, widths)
    inverter, carry, sum_p, sum_s = columns(sizes["nf_o"])
    y = rows(bounds)
    row = Row(canvas, bounds, y)
    centre = {name: y[name] + WIRE // 2 for name in ("strap_n", "b", "a", "ci", "high", "strap_p")}
    n_low, p_high = bounds["n_low"], bounds["p_high"]
    low_end, high_end = n_low - kdb.POLY_ENDCAP, p_high + kdb.POLY_ENDCAP
    n_top = {stage: n_low + widths["wn_" + stage] for stage in "co"}
    p_bottom = {stage: p_high - widths["wp_" + stage] for stage in "co"}

    # Draw the inverter and carry diffusion
    # The inverter boxes end Act.c past its last gate, clear of the B5 pad, and the carry boxes
    # start Gat.d past it, so the shared VSS column lies in the carry boxes.
    last = inverter["gates"][-1]
    ending = min(last + GATE + SOURCE_DRAIN, carry["b5"] - kdb.POLY_ACT)
    start = inverter["contacts"][0] - END
    canvas.activ(start, n_low, ending, n_top["o"])
    canvas.activ(start, p_bottom["o"], ending, p_high)
    canvas.activ(last + GATE + kdb.POLY_ACT, n_low, carry["right"], n_top["c"])
    canvas.activ(last + GATE + kdb.POLY_ACT, p_bottom["c"], carry["right"], p_high)

    # Draw the inverter gates, bridged over the PMOS when there are several
    bridge = p_high + kdb.POLY_ACT
    several = len(inverter["gates"]) > 1
    top = max(bridge + GATE, high_end) if several else high_end
    for gate in inverter["gates"]:
        canvas.gate(gate, low_end, top)
    if several:
        canvas.poly(inverter["gates"][0], bridge, last + GATE, top)

    # Wire CO from its drains to the pin on the B track
    for contact in inverter["co"]:
        n_contacts, _ = row.n_full(contact, n_top["o"])
        _, p_contacts = row.p_full(contact, p_bottom["o"])
        riser(canvas, contact, n_contacts, p_contacts)
    for contact in inverter["vss"] + [carry["vss1"]]:
        row.rails(contact)
    left, right = inverter["pin"]
    canvas.pin("CO", left, y["b"], right, y["b"] + PIN_HEIGHT)
    canvas.label("CO", (left + right) / 2, y["b"] + PIN_HEIGHT / 2)

    # Draw the carry gates
    for name in ("b5", "a4", "ci", "a", "b"):
        canvas.gate(carry[name], low_end, high_end)

    # Wire co_b over the NMOS and under the PMOS to a riser, and into the inverter on the CI track
    # The inverter pad sits on a poly arm right of the last inverter gate, above the wider inverter NMOS.
    turn = inverter["turn"]
    row.n_strap(carry["co_b"], n_top["c"])
    track(canvas, turn - HALF, carry["co_b"] + HALF, y["strap_n"])
    row.p_down(carry["co_b"], p_bottom["c"], "high")
    track(canvas, turn - HALF, carry["co_b"] + HALF, y["high"])
    riser(canvas, turn, y["strap_n"], y["high"] + WIRE)
    canvas.poly(last, centre["ci"] - GATE // 2, turn, centre["ci"] + GATE // 2)
    gate_contact(canvas, turn, centre["ci"], metal=False)

    # Strap carry_n and carry_p
    for name in ("cn1", "cn2"):
        row.n_strap(carry[name], n_top["c"])
        row.p_down(carry[name], p_bottom["c"], "strap_p")
    track(canvas, carry["cn1"] - HALF, carry["cn2"] + HALF, y["strap_n"])
    track(canvas, carry["cn1"] - HALF, carry["cn2"] + HALF, y["strap_p"])
    row.rails(carry["vss2"])

    # Draw the two XOR2 stages
    # p feeds the S stage on the low track of g0 and g2 there, nor2 meets its gate on the A track.
    widths_p = (widths["wn_x"], widths["wp_x"], widths["wn_x"], widths["wp_x"])
    widths_s = (widths["wn_i"], widths["wp_i"], widths["wn_s"], widths["wp_s"])
    middle_p = draw_xor(canvas, row, sum_p, widths_p, centre, ("b", "a", "b"))
    middle_s = draw_xor(canvas, row, sum_s, widths_s, centre, ("b", "ci", "a"))

    # Carry p over both straps to the S stage
    # The NMOS side rises to the p pads at the start of the S stage, and the PMOS side drops to a
    # second pad on its first p gate.
    row.n_strap(sum_p["c4"], n_low + widths["wn_x"])
    track(canvas, sum_p["c4"] - HALF, sum_s["c0"] + HALF, y["strap_n"])
    riser(canvas, sum_s["c0"], y["strap_n"], y["b"] + WIRE)
    track(canvas, sum_s["c0"] - HALF, middle_s["g2"] + PAD_METAL, y["b"])
    row.p_down(sum_p["c5"], p_high - widths["wp_x"], "strap_p")
    first_p = middle_s["g0"]
    track(canvas, sum_p["c5"] - HALF, first_p + HALF, y["strap_p"])
    riser(canvas, first_p, y["high"], y["strap_p"] + WIRE)
    gate_contact(canvas, first_p, centre["high"])

    # Wire S from the AOI21 drains to the riser and pin at the right end
    n_top_s = n_low + widths["wn_s"]
    row.n_strap(sum_s["c4"], n_top_s)
    track(canvas, sum_s["c4"] - HALF, sum_s["c5"] + HALF, y["strap_n"])
    _, p_contacts = row.p_full(sum_s["c5"], p_high - widths["wp_s"])
    riser(canvas, sum_s["c5"], y["strap_n"], p_contacts)
    left, right = sum_s["c5"] + HALF - PIN_LENGTH, sum_s["c5"] + HALF
    canvas.pin("S", left, y["b"], right, y["b"] + PIN_HEIGHT)
    canvas.label("S", (left + right) / 2, y["b"] + PIN_HEIGHT / 2)

    # Contact the carry gates and run the inputs
    # B5 and A4 take their pads on the sides away from each other.
    b5 = carry["b5"] + GATE // 2 - ASIDE
    a4 = carry["a4"] + GATE // 2 + ASIDE
    ci = carry["ci"] + GATE // 2
    a = carry["a"] + GATE // 2
    b = carry["b"] + GATE // 2
    for place, level in ((b5, "b"), (a4, "a"), (ci, "ci"), (a, "a"), (b, "b")):
        gate_contact(canvas, place, centre[level], metal=False)
    track(canvas, b5 - PAD_METAL, middle_p["g2"] + PAD_METAL, y["b"])
    track(canvas, a4 - PAD_METAL, middle_p["g3"] + PAD_METAL, y["a"])
    track(canvas, ci - PAD_METAL, middle_s["g3"] + PAD_METAL, y["ci"])

    # Draw the input pins
    # B and A bulge up over their tracks in the carry stage, CI bulges down over the p stage.
    spots = {"B": (b5 - PAD_METAL, y["b"]), "A": (a4 - PAD_METAL, y["a"]),
             "CI": (sum_p["c0"], y["ci"] - BULGE)}
    for net, (left, bottom) in spots.items():
        canvas.pin(net, left, bottom, left + PIN_LENGTH, bottom + PIN_HEIGHT)
        canvas.label(net, left + PIN_LENGTH / 2, bottom + PIN_HEIGHT / 2)
    return canvas
