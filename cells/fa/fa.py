# FA family

import math

from vumaj import cells
from vumaj.cells import Device
from vumaj.layout import kdb

CELLS = ["FA_X1"]
PORTS = ["A", "B", "CI", "S", "CO", "VDD", "VSS"]
INPUTS = ["A", "B", "CI"]
OUTPUTS = ["S", "CO"]
FUNCTIONS = {"S": "A ^ B ^ CI", "CO": "(A & B) | (A & CI) | (B & CI)"}
SYMBOLS = ["wn_c", "wp_c", "nf_c", "wn_s", "wp_s", "wn_o", "wp_o", "nf_o"]
BACKEND = "kdb"
SCORE = "ripple"

# The cell is already far smaller than the composite, so area is left out of the choice
CHOICE = ("delay_ps", "energy_fJ")

# Sizing grid in um, 2 ** 5 = 32 points
# nf_o stays at 1. The grid is Cartesian, and nf_o = 2 beside nf_c = 2 needs 21 sites, more than
# MOST_SITES, so that point would stop the loop before any candidate is scored.
GRID = {
    "wn_c": [0.50, 0.56],
    "wp_c": [0.91, 0.99],
    "nf_c": [1, 2],
    "wn_s": [0.30],
    "wp_s": [0.40, 0.65],
    "wn_o": [0.74, 0.96],
    "wp_o": [0.99],
    "nf_o": [1],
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

HALF = kdb.CONT // 2
PAD = kdb.CONT + 2 * kdb.CONT_POLY_ENC
PAD_HALF = PAD // 2
WIRE = kdb.M1_WIDTH
SPACE = kdb.M1_SPACE
PIN_HEIGHT = kdb.VIA1_LANDING[1]
BULGE = PIN_HEIGHT - WIRE
# Contact centre to gate edge, and Metal1 half length of a gate contact with its endcaps
STEP = HALF + kdb.CONT_GATE
PAD_METAL = HALF + kdb.M1_ENDCAP
SITE = 480
MOST_SITES = 20
# Activ starts 0.11 um into the row
EDGE = 110
# Output risers and every other Metal1 of the outputs stand kdb.PIN_SIDE from the cell sides
RISER = kdb.PIN_SIDE
# Least offset along the row between poly pads on the B and A tracks, which lie 90 nm apart
DIAGONAL = kdb.GRID * math.ceil(math.sqrt(kdb.POLY_SPACE ** 2 - (WIRE + SPACE + BULGE - PAD) ** 2) / kdb.GRID)
# Least offset along the row between an output pin and metal on the co_b track, 130 nm below it
CORNER = kdb.GRID * math.ceil(math.sqrt(SPACE ** 2 - (SPACE - BULGE) ** 2) / kdb.GRID)
# Least offset along the row between poly pads on the A and co_b tracks, which lie 40 nm apart
CROSSWISE = kdb.GRID * math.ceil(math.sqrt(kdb.POLY_SPACE ** 2 - (WIRE + SPACE - PAD) ** 2) / kdb.GRID)
# The low contact of the co_b jumper sits 30 nm above the strap track, and the CI track steps up as
# much over it, so that the contact keeps Cnt.e above a 0.30 um sum stage NMOS
LIFT = 30
# Least offset along the row between the lifted contact and the CI track beside its step
STEP_CLEAR = kdb.GRID * math.ceil(math.sqrt(SPACE ** 2 - (SPACE - LIFT) ** 2) / kdb.GRID)
# Carry gates and diffusion nodes along the row, by finger count
CARRY_GATES = {1: ["ci", "a", "b"], 2: ["ci", "a", "b", "b", "a", "ci"]}
CARRY_NODES = {1: ["co_b", "carry", "vss", "carry"], 2: ["co_b", "carry", "vss", "carry", "vss", "carry", "co_b"]}


def counts(sizes, name=CELLS[0]):
    """Finger counts of the carry stage and the CO inverter, refused unless whole and 1 or more."""
    for symbol in ("nf_c", "nf_o"):
        problem = cells.finger_problem(sizes[symbol])
        if problem:
            raise kdb.FingerError(f"{name}: finger count {symbol} = {sizes[symbol]!r} {problem}")
    return sizes["nf_c"], sizes["nf_o"]


def devices(sizes):
    """Mirror carry gate, mirror sum gate and two output inverters."""
    wn_c, wp_c, nf_c, wn_s, wp_s, wn_o, wp_o, nf_o = (sizes[symbol] for symbol in SYMBOLS)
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

        # Sum stage pull-down to s_b
        Device("MN6", "n", "any_n", "A", "VSS", wn_s),
        Device("MN7", "n", "any_n", "B", "VSS", wn_s),
        Device("MN8", "n", "any_n", "CI", "VSS", wn_s),
        Device("MN9", "n", "s_b", "co_b", "any_n", wn_s),
        Device("MN10", "n", "s_b", "CI", "stack_n2", wn_s),
        Device("MN11", "n", "stack_n2", "A", "stack_n1", wn_s),
        Device("MN12", "n", "stack_n1", "B", "VSS", wn_s),

        # Sum stage pull-up, the same network
        Device("MP6", "p", "any_p", "A", "VDD", wp_s),
        Device("MP7", "p", "any_p", "B", "VDD", wp_s),
        Device("MP8", "p", "any_p", "CI", "VDD", wp_s),
        Device("MP9", "p", "s_b", "co_b", "any_p", wp_s),
        Device("MP10", "p", "s_b", "CI", "stack_p2", wp_s),
        Device("MP11", "p", "stack_p2", "A", "stack_p1", wp_s),
        Device("MP12", "p", "stack_p1", "B", "VDD", wp_s),

        # Output inverters
        Device("MN13", "n", "CO", "co_b", "VSS", wn_o * nf_o, nf_o),
        Device("MP13", "p", "CO", "co_b", "VDD", wp_o * nf_o, nf_o),
        Device("MN14", "n", "S", "s_b", "VSS", wn_o),
        Device("MP14", "p", "S", "s_b", "VDD", wp_o),
    ]


def columns(nf_c, nf_o, pin_length):
    """Gate left edges and contact centres along the row in nm, and the length that the row needs."""
    x = {}

    # CO inverter
    # Its contacts alternate between CO and VSS and end on the VSS contact that the series pair
    # shares. With an odd count the first CO contact lies at the cell side and takes the CO riser,
    # every other CO contact crosses the row to the CO pin.
    first = EDGE + kdb.CONT_ACT_ENC + HALF
    if nf_o % 2:
        first = max(first, kdb.PIN_SIDE + PAD_METAL)
    gates, contacts = kdb.finger_columns(first, nf_o)
    kinds = ["vss" if (nf_o - index) % 2 == 0 else "co" for index in range(nf_o + 1)]
    x["inv_co"] = gates
    x["co"] = [place for place, kind in zip(contacts, kinds) if kind == "co"]
    x["vss_o"] = [place for place, kind in zip(contacts[:-1], kinds) if kind == "vss"]
    x["co_split"] = nf_o % 2 == 1
    crossing = x["co"][1:] if x["co_split"] else x["co"]
    x["co_cross"] = crossing
    x["left1"] = EDGE

    # co_b turns into the last inverter gate one Metal1 space clear of the CO metal
    if crossing:
        x["co_turn"] = crossing[-1] + HALF + SPACE + HALF
    else:
        x["co_turn"] = RISER + WIRE + SPACE + HALF
    x["co_pin"] = (kdb.PIN_SIDE, max([kdb.PIN_SIDE + pin_length] + [place + HALF for place in crossing]))
    x["rise"] = max(x["co_pin"][1] + CORNER + HALF, x["co_turn"])

    # The first B gate stands off so that its pad clears the co_b pad on the next track, and the
    # first A pad clears the co_b rise
    x["b_series"] = max(contacts[-1] + STEP, x["co_turn"] + PAD_HALF + DIAGONAL + PAD - kdb.GATE_L,
                        x["rise"] + HALF + SPACE + PAD_METAL - PAD_HALF - kdb.GATE_L - kdb.POLY_SPACE)
    x["vss1"] = kdb.snap((gates[-1] + kdb.GATE_L + x["b_series"]) / 2)
    x["a_series"] = x["b_series"] + kdb.GATE_L + kdb.POLY_SPACE
    x["co_b"] = x["a_series"] + kdb.GATE_L + STEP

    # Carry stage
    # More than two carry fingers are only measured, so that the room check can refuse them.
    gates, contacts = kdb.finger_columns(x["co_b"], 3 * nf_c)
    x["carry_gates"] = list(zip(CARRY_GATES.get(nf_c, ["ci"] * len(gates)), gates))
    x["carry_nodes"] = list(zip(CARRY_NODES.get(nf_c, ["carry"] * len(contacts)), contacts))
    x["right1"] = contacts[-1] + HALF + kdb.CONT_ACT_ENC

    # A second co_b contact at the end of the carry stage reaches the co_b track through a poly
    # jumper beside the sum stage, its pad clear of the first A pad there
    if nf_c == 1:
        x["jumper"] = None
        x["left2"] = x["right1"] + kdb.ACT_SPACE
    else:
        x["jumper"] = x["right1"] + kdb.POLY_CONT_ACT + HALF
        a_pad = x["jumper"] + PAD_HALF + CROSSWISE + PAD_HALF
        x["left2"] = max(x["right1"] + kdb.ACT_SPACE, a_pad - kdb.GATE_L // 2 - STEP - HALF - kdb.CONT_ACT_ENC)

    # Sum stage and S inverter
    x["vss3"] = x["left2"] + kdb.CONT_ACT_ENC + HALF
    x["a_any"] = x["vss3"] + STEP
    x["any1"] = x["a_any"] + kdb.GATE_L + STEP
    x["b_any"] = x["any1"] + STEP
    x["vss4"] = x["b_any"] + kdb.GATE_L + STEP
    x["ci_any"] = x["vss4"] + STEP
    x["any2"] = x["ci_any"] + kdb.GATE_L + STEP
    x["co_b_sum"] = x["any2"] + STEP
    x["s_b"] = x["co_b_sum"] + kdb.GATE_L + STEP
    x["ci_stack"] = x["s_b"] + STEP
    x["a_stack"] = x["ci_stack"] + kdb.GATE_L + kdb.POLY_SPACE
    x["b_stack"] = x["a_stack"] + kdb.GATE_L + kdb.POLY_SPACE
    # The S inverter stands off so that its s_b pad clears the last B pad on the next track
    x["inv_s"] = max(x["b_stack"] + kdb.GATE_L + 2 * STEP,
                     x["b_stack"] + PAD + DIAGONAL + PAD_HALF - kdb.GATE_L // 2)
    x["vss5"] = kdb.snap((x["b_stack"] + kdb.GATE_L + x["inv_s"]) / 2)
    x["s_turn"] = x["inv_s"] + kdb.GATE_L // 2
    x["s"] = x["inv_s"] + kdb.GATE_L + STEP
    x["right2"] = x["s"] + HALF + kdb.CONT_ACT_ENC

    # s_b drops to the A track past the last A pad, one space before the S pin
    x["drop"] = x["a_stack"] + kdb.GATE_L - PAD_HALF + PAD_METAL + SPACE + HALF
    length = max(x["drop"] + HALF + SPACE + pin_length + RISER,
                 x["s_turn"] + HALF + SPACE + WIRE + RISER, x["right2"] + EDGE)
    return x, length


def needed(sizes, length):
    nf_c, nf_o = counts(sizes)
    return columns(nf_c, nf_o, length)[1]


def sites(sizes):
    """Least whole number of sites that the row needs; the pin length is that of the kit's Metal2 pitch."""
    return math.ceil(needed(sizes, PIN_LENGTH) / SITE)


# Metal2 pitch of the kit's routing tracks plus a Via1 landing, in nm
PIN_LENGTH = 420 + kdb.VIA1_LANDING[0]
def rows(bounds):
    """Bottom edges of the Metal1 tracks across the cell, in nm.

    The rail contacts have their endcaps along the row, so the straps start one space above them.
    The two gaps around the B track are one pin bulge wider, so each input pin can be 0.21 um high.
    """
    y = {}
    y["vss"] = bounds["n_low"] + kdb.CONT_ACT_ENC
    y["vdd"] = bounds["p_high"] - kdb.CONT_ACT_ENC - kdb.CONT
    y["strap_n"] = y["vss"] + kdb.CONT + SPACE
    y["ci"] = y["strap_n"] + WIRE + SPACE
    y["b"] = y["ci"] + WIRE + SPACE + BULGE
    y["a"] = y["b"] + WIRE + SPACE + BULGE
    y["co_b"] = y["a"] + WIRE + SPACE
    y["strap_p"] = y["co_b"] + WIRE + SPACE
    return y


def nm(sizes, symbol):
    return round(sizes[symbol] * 1000)


def bands(bounds):
    """Least and greatest width of each symbol in nm, with the reason for the greatest."""
    y = rows(bounds)
    n_low, p_high = bounds["n_low"], bounds["p_high"]
    clear = HALF + kdb.POLY_CONT_ACT
    least = kdb.CONT + 2 * kdb.CONT_ACT_ENC
    n_stage = (y["ci"] + WIRE // 2 - clear - n_low, "the CI contacts above the NMOS need it narrower")
    under_a = p_high - (y["a"] + WIRE // 2 + clear)
    turns = (min(under_a, p_high - bounds["p_low"]), "the co_b and s_b contacts below the PMOS need it narrower")
    return {
        "wn_c": (least, *n_stage),
        "wn_s": (least, *n_stage),
        "wp_c": (least, under_a, "the A contacts below the PMOS need it narrower"),
        "wp_s": (least, p_high - (y["co_b"] + WIRE // 2 + clear), "the co_b contact below the PMOS needs it narrower"),
        "wn_o": (least, bounds["n_high"] - n_low, "it leaves the NMOS band"),
        "wp_o": (least, *turns),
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


def gate_contact(canvas, x, y):
    """A contact centred on (x, y) in a poly pad; the track over it carries the Metal1."""
    canvas.poly(x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF)
    canvas.contact(x, y)


def rail_contact(canvas, x, y, rail=None):
    """One contact on a diffusion column, its endcaps along the row so the strap above can pass close."""
    canvas.contact(x, y + HALF)
    canvas.m1(x - PAD_METAL, y, x + PAD_METAL, y + kdb.CONT)
    if rail:
        low, high = (0, y) if rail == "VSS" else (y + kdb.CONT, canvas.height)
        canvas.m1(x - HALF, low, x + HALF, high)


def track(canvas, x1, x2, bottom):
    canvas.m1(x1, bottom, x2, bottom + WIRE)


def riser(canvas, x, bottom, top):
    canvas.m1(x - HALF, bottom, x + HALF, top)


def layout(canvas, sizes):
    """CO inverter and carry stage, then sum stage and S inverter, on one diffusion row."""
    nf_c, nf_o = counts(sizes, canvas.name)
    widths = {symbol: nm(sizes, symbol) for symbol in SYMBOLS if not cells.is_fingers(symbol)}
    widths["wn_c"] = kdb.finger_width(canvas.name, sizes, "wn_c", "nf_c")
    widths["wp_c"] = kdb.finger_width(canvas.name, sizes, "wp_c", "nf_c")
    widths["wn_o"] = kdb.finger_width(canvas.name, sizes, "wn_o", "nf_o")
    widths["wp_o"] = kdb.finger_width(canvas.name, sizes, "wp_o", "nf_o")
    pin_length = round(canvas.template["tracks"]["Metal2"]["x_pitch"] * 1000) + kdb.VIA1_LANDING[0]
    if pin_length != PIN_LENGTH or canvas.pitch != SITE:
        raise kdb.LayoutError(f"{canvas.name}: the template's site or Metal2 pitch differs from the one that "
                              f"sites() assumes")

    # Refuse counts that need more than the widest cell
    room = MOST_SITES * canvas.pitch
    kdb.check_room(canvas.name, "nf_c", nf_c, columns(nf_c, 1, pin_length)[1], room)
    x, length = columns(nf_c, nf_o, pin_length)
    kdb.check_room(canvas.name, "nf_o", nf_o, length, room)
    if nf_c > 2:
        raise kdb.FingerError(f"{canvas.name}: nf_c = {nf_c} cannot be wired, the row has room for two co_b "
                              f"contacts beside the carry strap")
    canvas.frame()
    bounds = canvas.limits()
    check(canvas, bounds, widths)
    jumper_low = rows(bounds)["strap_n"] + LIFT
    if nf_c > 1 and bounds["n_low"] + widths["wn_s"] + kdb.POLY_CONT_ACT > jumper_low:
        raise kdb.LayoutError(f"{canvas.name}: wn_s = {widths['wn_s']} nm is wider than "
                              f"{jumper_low - kdb.POLY_CONT_ACT - bounds['n_low']} nm with nf_c = {nf_c}, because the "
                              f"co_b jumper contact above the sum stage needs it narrower")
    if length > canvas.width:
        raise kdb.LayoutError(f"{canvas.name}: the row needs {length} nm, it has {canvas.width} nm")

    # Centre the row in the cell
    inset = kdb.snap((canvas.width - length) / 2)
    x = {name: shift(value, inset) for name, value in x.items()}
    y = rows(bounds)
    gate = kdb.GATE_L
    enclosure = kdb.CONT_ACT_ENC
    endcap = kdb.M1_ENDCAP
    n_low, p_high = bounds["n_low"], bounds["p_high"]
    n_top = {stage: n_low + widths["wn_" + stage] for stage in "cso"}
    p_bottom = {stage: p_high - widths["wp_" + stage] for stage in "cso"}
    centre = {name: y[name] + WIRE // 2 for name in ("strap_n", "ci", "b", "a", "co_b")}
    pin_low = y["strap_p"] - BULGE
    right = inset + length
    outputs = {"CO": x["co_pin"], "S": (right - RISER - pin_length, right - RISER)}
    carry = [place for kind, place in x["carry_nodes"] if kind == "carry"]
    co_b = [place for kind, place in x["carry_nodes"] if kind == "co_b"]
    carry_vss = [place for kind, place in x["carry_nodes"] if kind == "vss"]

    # Draw the diffusion
    # Each stage has its own boxes, which overlap at the shared rail column and keep Gat.d to the
    # other stage's gates.
    spans = {
        "o1": (x["left1"], x["b_series"] - kdb.POLY_ACT),
        "c": (x["inv_co"][-1] + gate + kdb.POLY_ACT, x["right1"]),
        "s": (x["left2"], x["inv_s"] - kdb.POLY_ACT),
        "o2": (x["b_stack"] + gate + kdb.POLY_ACT, x["right2"]),
    }
    for part, (left, right_edge) in spans.items():
        stage = part[0]
        canvas.activ(left, n_low, right_edge, n_top[stage])
        canvas.activ(left, p_bottom[stage], right_edge, p_high)

    # Draw the gate columns
    low_end, high_end = n_low - kdb.POLY_ENDCAP, p_high + kdb.POLY_ENDCAP
    columns_drawn = x["inv_co"] + [place for _, place in x["carry_gates"]]
    columns_drawn += [x[name] for name in ("b_series", "a_series", "a_any", "b_any", "ci_any", "co_b_sum", "a_stack",
                                           "b_stack", "inv_s")]
    for place in columns_drawn:
        canvas.gate(place, low_end, high_end)

    # Join the CO inverter fingers on the A track, under the CO metal
    if nf_o > 1:
        canvas.poly(x["inv_co"][0], centre["a"] - gate // 2, x["inv_co"][-1] + gate, centre["a"] + gate // 2)

    # Contact the gates
    # Series gates take their pads on the side away from their neighbour, and the middle stack
    # gate takes its pad two tracks above the CI pad beside it.
    pads = {
        "ci": [x["ci_any"] + gate // 2, x["ci_stack"] + gate - PAD_HALF],
        "b": [x["b_series"] + gate - PAD_HALF, x["b_any"] + gate // 2, x["b_stack"] + PAD_HALF],
        "a": [x["a_series"] + PAD_HALF, x["a_any"] + gate // 2, x["a_stack"] + gate - PAD_HALF],
        # co_b takes its pad on the left, clear of the CI stack gate where that steps aside
        "co_b": [x["co_b_sum"] + gate - PAD_HALF],
    }
    for name, place in x["carry_gates"]:
        pads[name].append(place + gate // 2)
    for name, places in pads.items():
        places.sort()
        for place in places:
            gate_contact(canvas, place, centre[name])
        if name == "ci" and x["jumper"] is not None:
            # Leave the step over the co_b jumper to the jumper's own wiring
            gap = PAD_METAL + STEP_CLEAR
            track(canvas, places[0] - PAD_METAL, x["jumper"] - gap, y[name])
            track(canvas, x["jumper"] + gap, places[-1] + PAD_METAL, y[name])
        else:
            track(canvas, places[0] - PAD_METAL, places[-1] + PAD_METAL, y[name])
    gate_contact(canvas, x["co_turn"], centre["a"])
    gate_contact(canvas, x["s_turn"], centre["a"])

    # Step the CI stack gate aside around the A pad of the middle stack gate
    # The step runs from its own pad on the CI track to one poly space above the A pad.
    aside = x["ci_stack"] - (PAD - gate)
    step_top = centre["a"] + PAD_HALF + kdb.POLY_SPACE + gate
    canvas.gate(x["ci_stack"], low_end, centre["ci"])
    canvas.gate(aside, centre["ci"] - PAD_HALF, step_top)
    canvas.poly(aside, step_top - gate, x["ci_stack"] + gate, step_top)
    canvas.gate(x["ci_stack"], step_top - gate, high_end)

    # Tie the sources to the rails
    for place in x["vss_o"] + [x["vss1"]] + carry_vss + [x[name] for name in ("vss3", "vss4", "vss5")]:
        rail_contact(canvas, place, y["vss"], "VSS")
        rail_contact(canvas, place, y["vdd"], "VDD")

    # Strap the nodes that the row visits more than once
    n_limit = y["strap_n"] + WIRE - endcap
    p_limit = y["strap_p"] + endcap
    for stage, places in (("c", carry), ("s", [x["any1"], x["any2"]])):
        for place in places:
            low, _ = canvas.contact_column(place, n_low + enclosure, min(n_top[stage] - enclosure, n_limit))
            canvas.m1(place - HALF, low, place + HALF, y["strap_n"] + WIRE)
            _, high = canvas.contact_column(place, max(p_bottom[stage] + enclosure, p_limit), p_high - enclosure)
            canvas.m1(place - HALF, y["strap_p"], place + HALF, high)
        track(canvas, places[0] - HALF, places[-1] + HALF, y["strap_n"])
        track(canvas, places[0] - HALF, places[-1] + HALF, y["strap_p"])

    # Wire co_b from its drains to its gates
    # The NMOS side of the first co_b contact turns up beside the CO metal into the inverter gate,
    # and every PMOS side comes down to the co_b track, which starts past the corner of the CO pin.
    for place in co_b:
        low, _ = canvas.contact_column(place, n_low + enclosure, min(n_top["c"] - enclosure, n_limit))
        canvas.m1(place - HALF, low, place + HALF, y["strap_n"] + WIRE)
        _, high = canvas.contact_column(place, max(p_bottom["c"] + enclosure, y["co_b"] + endcap),
                                        p_high - enclosure)
        canvas.m1(place - HALF, y["co_b"], place + HALF, high)
    most = pads["a"][0] - PAD_METAL - SPACE - HALF
    if x["rise"] > most:
        raise kdb.LayoutError(f"{canvas.name}: no room for co_b to rise between the CO pin and the first A contact")
    track(canvas, x["co_turn"] - HALF, co_b[0] + HALF, y["strap_n"])
    riser(canvas, x["co_turn"], y["strap_n"], y["a"] + WIRE + endcap)
    track(canvas, x["co_turn"] - HALF, x["rise"] + HALF, y["a"])
    riser(canvas, x["rise"], y["a"], y["co_b"] + WIRE)
    track(canvas, x["rise"] - HALF, pads["co_b"][-1] + PAD_METAL, y["co_b"])

    # Jump the NMOS side of the last co_b contact up to the co_b track in poly
    # The low contact sits LIFT above the strap track and the CI track steps up over it.
    if x["jumper"] is not None:
        jumper = x["jumper"]
        low = centre["strap_n"] + LIFT
        track(canvas, co_b[-1] - HALF, jumper + PAD_METAL, y["strap_n"])
        canvas.m1(jumper - PAD_METAL, low - HALF, jumper + PAD_METAL, low + HALF)
        gate_contact(canvas, jumper, low)
        gate_contact(canvas, jumper, centre["co_b"])
        canvas.poly(jumper - gate // 2, low, jumper + gate // 2, centre["co_b"])
        step = PAD_METAL + STEP_CLEAR + WIRE
        track(canvas, jumper - step, jumper + step, y["ci"] + LIFT)

    # Wire s_b from its drains to the S inverter gate
    # The PMOS side runs over the PMOS and drops to the A track once A has ended, clear of the S pin.
    low, _ = canvas.contact_column(x["s_b"], n_low + enclosure, min(n_top["s"] - enclosure, n_limit))
    canvas.m1(x["s_b"] - HALF, low, x["s_b"] + HALF, y["strap_n"] + WIRE)
    _, high = canvas.contact_column(x["s_b"], max(p_bottom["s"] + enclosure, p_limit), p_high - enclosure)
    canvas.m1(x["s_b"] - HALF, y["strap_p"], x["s_b"] + HALF, high)
    if x["drop"] + HALF + SPACE > outputs["S"][0]:
        raise kdb.LayoutError(f"{canvas.name}: no room for s_b to drop between the last A contact and the S pin")
    track(canvas, x["s_b"] - HALF, x["s_turn"] + HALF, y["strap_n"])
    track(canvas, x["s_b"] - HALF, x["drop"] + HALF, y["strap_p"])
    riser(canvas, x["drop"], y["a"], y["strap_p"] + WIRE)
    track(canvas, x["drop"] - HALF, x["s_turn"] + HALF, y["a"])
    riser(canvas, x["s_turn"], y["strap_n"], y["a"] + WIRE + endcap)

    # Wire the outputs and their pins
    # An output at the cell side crosses the row on a riser, so co_b and s_b can turn beside it.
    # Its NMOS takes one contact under the strap track and its PMOS contacts start one space above
    # the turns. The other CO contacts cross the row in their own column up to the CO pin.
    above_turns = y["a"] + WIRE + endcap + SPACE + endcap
    risers = {"S": right - RISER - HALF}
    split = [("S", x["s"])]
    if x["co_split"]:
        risers["CO"] = inset + RISER + HALF
        split.append(("CO", x["co"][0]))
    for net, place in split:
        rail_contact(canvas, place, y["vss"])
        canvas.m1(min(place, risers[net]), y["vss"], max(place, risers[net]), y["vss"] + kdb.CONT)
        _, high = canvas.contact_column(place, max(p_bottom["o"] + enclosure, above_turns), p_high - enclosure)
        canvas.m1(place - HALF, pin_low, place + HALF, high)
        riser(canvas, risers[net], y["vss"], y["strap_p"] + WIRE)
    for place in x["co_cross"]:
        low, _ = canvas.contact_column(place, n_low + enclosure, n_top["o"] - enclosure)
        _, high = canvas.contact_column(place, p_bottom["o"] + enclosure, p_high - enclosure)
        canvas.m1(place - HALF, low, place + HALF, high)
    for net, (left, right_edge) in outputs.items():
        pin_right = min(right_edge, left + pin_length)
        canvas.pin(net, left, pin_low, pin_right, y["strap_p"] + WIRE)
        canvas.label(net, (left + pin_right) / 2, pin_low + PIN_HEIGHT / 2)
        if right_edge > pin_right:
            canvas.m1(pin_right, pin_low, right_edge, y["strap_p"] + WIRE)
    if x["s_turn"] + HALF + SPACE > risers["S"] - HALF:
        raise kdb.LayoutError(f"{canvas.name}: the s_b turn comes within one space of the S riser")

    # Draw the input pins
    # CI bulges up and B and A bulge down, into the gaps that rows() widened.
    inputs = {"CI": ("ci", pads["ci"][0], 0), "B": ("b", pads["b"][0], -BULGE), "A": ("a", pads["a"][0], -BULGE)}
    for net, (name, first, shift_y) in inputs.items():
        left = first - PAD_METAL
        bottom = y[name] + shift_y
        canvas.pin(net, left, bottom, left + pin_length, bottom + PIN_HEIGHT)
        canvas.label(net, left + pin_length / 2, bottom + PIN_HEIGHT / 2)
    return canvas


def shift(value, inset):
    """A column, a list of columns or a list of (kind, column) moved along the row by inset."""
    if value is None or isinstance(value, bool):
        return value
    if isinstance(value, (int, float)):
        return value + inset
    if isinstance(value, tuple):
        return tuple(part + inset for part in value)
    return [(item[0], item[1] + inset) if isinstance(item, tuple) else item + inset for item in value]
