# FA family
#
# FA_X1 is the 28-transistor mirror adder. A mirror majority gate drives co_b = !MAJ(A, B, CI), the
# sum gate drives s_b = !(A B CI + co_b (A + B + CI)), and an inverter on each gives CO and S. Every
# node swings rail to rail, and the carry input sits next to co_b in the carry stage, so a rippled
# carry passes one complex gate and one inverter. The smaller adders (the 20-transistor
# transmission-gate adder and the 10- to 16-transistor pass-transistor adders) were not drawn,
# because they carry the ripple through transmission gates or lose a threshold on some nodes.
#
# One diffusion row holds all 28 devices in two strips: the CO inverter and the carry stage, then
# the sum stage and the S inverter. The inputs run on three Metal1 tracks between the NMOS and the
# PMOS, co_b runs on a fourth, and the nodes that the row visits twice are strapped over the
# diffusion. The row fits 16 sites. To fit, the middle gate of the three-high sum stack takes its
# contact two tracks above that of the CI gate beside it, and the CI gate steps aside around it.
# The outputs cross the row on risers at its ends, so co_b and s_b turn into their inverter gates
# right beside them. The cell takes 17 sites with the row centred in it, so that the risers keep
# kdb.PIN_SIDE from the sides. Within 16 sites they stood 0.09 um in, and a Via1 landing on one broke
# M1.b to the metal of the neighbouring cell.

import math

from vumaj.cells import Device
from vumaj.layout import kdb

CELLS = ["FA_X1"]
PORTS = ["A", "B", "CI", "S", "CO", "VDD", "VSS"]
INPUTS = ["A", "B", "CI"]
OUTPUTS = ["S", "CO"]
FUNCTIONS = {"S": "A ^ B ^ CI", "CO": "(A & B) | (A & CI) | (B & CI)"}
SYMBOLS = ["wn_c", "wp_c", "wn_s", "wp_s", "wn_o", "wp_o"]
BACKEND = "kdb"
SITES = 17
SCORE = "ripple"

# Sizing grid in um, 2 ** 6 = 64 points
# The ripple path ends on the last bit's CI to S, so the sum stage is on it as well as the carry
# stage. The run on the slowest-arc score chose the widest carry stage, so the carry symbols keep
# their two widest values, and the output inverters reach the 0.96 um NMOS that the recipe draws.
GRID = {
    "wn_c": [0.56, 0.61],
    "wp_c": [0.91, 0.99],
    "wn_s": [0.30, 0.45],
    "wp_s": [0.40, 0.65],
    "wn_o": [0.74, 0.96],
    "wp_o": [0.80, 0.99],
}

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
# The row is packed into 16 sites and centred in the cell
BODY_SITES = 16
# Activ starts 0.11 um into the row
EDGE = 110
# Output risers stand 0.09 um into the row, half a Metal1 space
RISER = SPACE // 2
# Least offset along the row between poly pads on the B and A tracks, which lie 90 nm apart
DIAGONAL = kdb.GRID * math.ceil(math.sqrt(kdb.POLY_SPACE ** 2 - (WIRE + SPACE + BULGE - PAD) ** 2) / kdb.GRID)


def devices(sizes):
    """Mirror carry gate, mirror sum gate and two output inverters."""
    wn_c, wp_c, wn_s, wp_s, wn_o, wp_o = (sizes[symbol] for symbol in SYMBOLS)
    return [
        # Carry stage pull-down to co_b
        Device("MN1", "n", "carry_n", "A", "VSS", wn_c),
        Device("MN2", "n", "carry_n", "B", "VSS", wn_c),
        Device("MN3", "n", "co_b", "CI", "carry_n", wn_c),
        Device("MN4", "n", "co_b", "A", "series_n", wn_c),
        Device("MN5", "n", "series_n", "B", "VSS", wn_c),

        # Carry stage pull-up, the same network
        Device("MP1", "p", "carry_p", "A", "VDD", wp_c),
        Device("MP2", "p", "carry_p", "B", "VDD", wp_c),
        Device("MP3", "p", "co_b", "CI", "carry_p", wp_c),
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
        Device("MN13", "n", "CO", "co_b", "VSS", wn_o),
        Device("MP13", "p", "CO", "co_b", "VDD", wp_o),
        Device("MN14", "n", "S", "s_b", "VSS", wn_o),
        Device("MP14", "p", "S", "s_b", "VDD", wp_o),
    ]


def columns(inset=0):
    """Gate left edges and contact centres along the row, in nm, with the row starting at inset."""
    x = {}

    # CO inverter and carry stage
    x["left1"] = EDGE
    x["co"] = EDGE + kdb.CONT_ACT_ENC + HALF
    x["inv_co"] = x["co"] + STEP
    # co_b turns into the inverter gate one Metal1 space clear of the CO riser at the cell edge
    x["co_turn"] = RISER + WIRE + SPACE + HALF
    # The first B gate stands off so that its pad clears the co_b pad on the next track
    x["b_series"] = max(x["inv_co"] + kdb.GATE_L + 2 * STEP, x["co_turn"] + PAD_HALF + DIAGONAL + PAD - kdb.GATE_L)
    x["vss1"] = (x["inv_co"] + kdb.GATE_L + x["b_series"]) // 2
    x["a_series"] = x["b_series"] + kdb.GATE_L + kdb.POLY_SPACE
    x["co_b"] = x["a_series"] + kdb.GATE_L + STEP
    x["ci_carry"] = x["co_b"] + STEP
    x["carry1"] = x["ci_carry"] + kdb.GATE_L + STEP
    x["a_carry"] = x["carry1"] + STEP
    x["vss2"] = x["a_carry"] + kdb.GATE_L + STEP
    x["b_carry"] = x["vss2"] + STEP
    x["carry2"] = x["b_carry"] + kdb.GATE_L + STEP
    x["right1"] = x["carry2"] + HALF + kdb.CONT_ACT_ENC

    # Sum stage and S inverter
    x["left2"] = x["right1"] + kdb.ACT_SPACE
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
    return {name: value + inset for name, value in x.items()}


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
    widths = {symbol: nm(sizes, symbol) for symbol in SYMBOLS}
    canvas.frame()
    bounds = canvas.limits()
    check(canvas, bounds, widths)
    body = BODY_SITES * canvas.pitch
    inset = kdb.snap((canvas.width - body) / 2)
    if inset + RISER < kdb.PIN_SIDE:
        raise kdb.LayoutError(f"{canvas.name}: the output risers stand {inset + RISER} nm from the sides in "
                              f"{canvas.sites} sites, they need {kdb.PIN_SIDE} nm")
    x = columns(inset)
    y = rows(bounds)
    if x["right2"] + EDGE > inset + body:
        raise kdb.LayoutError(f"{canvas.name}: the row needs {x['right2'] + EDGE - inset} nm, it has {body} nm")
    gate = kdb.GATE_L
    enclosure = kdb.CONT_ACT_ENC
    endcap = kdb.M1_ENDCAP
    n_low, p_high = bounds["n_low"], bounds["p_high"]
    n_top = {stage: n_low + widths["wn_" + stage] for stage in "cso"}
    p_bottom = {stage: p_high - widths["wp_" + stage] for stage in "cso"}
    centre = {name: y[name] + WIRE // 2 for name in ("ci", "b", "a", "co_b")}
    pin_length = round(canvas.template["tracks"]["Metal2"]["x_pitch"] * 1000) + kdb.VIA1_LANDING[0]
    pin_low = y["strap_p"] - BULGE
    outputs = {"CO": (inset + RISER, inset + RISER + pin_length),
               "S": (inset + body - RISER - pin_length, inset + body - RISER)}

    # Draw the diffusion
    # Each stage has its own boxes, which overlap at the shared rail column and keep Gat.d to the
    # other stage's gates.
    spans = {
        "o1": (x["left1"], x["b_series"] - kdb.POLY_ACT),
        "c": (x["inv_co"] + gate + kdb.POLY_ACT, x["right1"]),
        "s": (x["left2"], x["inv_s"] - kdb.POLY_ACT),
        "o2": (x["b_stack"] + gate + kdb.POLY_ACT, x["right2"]),
    }
    for part, (left, right) in spans.items():
        stage = part[0]
        canvas.activ(left, n_low, right, n_top[stage])
        canvas.activ(left, p_bottom[stage], right, p_high)

    # Draw the gate columns
    low_end, high_end = n_low - kdb.POLY_ENDCAP, p_high + kdb.POLY_ENDCAP
    for name in ("inv_co", "b_series", "a_series", "ci_carry", "a_carry", "b_carry", "a_any", "b_any", "ci_any",
                 "co_b_sum", "a_stack", "b_stack", "inv_s"):
        canvas.gate(x[name], low_end, high_end)

    # Contact the gates
    # Series gates take their pads on the side away from their neighbour, and the middle stack
    # gate takes its pad two tracks above the CI pad beside it.
    pads = {
        "ci": [x["ci_carry"] + gate // 2, x["ci_any"] + gate // 2, x["ci_stack"] + gate - PAD_HALF],
        "b": [x["b_series"] + gate - PAD_HALF, x["b_carry"] + gate // 2, x["b_any"] + gate // 2,
              x["b_stack"] + PAD_HALF],
        "a": [x["a_series"] + PAD_HALF, x["a_carry"] + gate // 2, x["a_any"] + gate // 2,
              x["a_stack"] + gate - PAD_HALF],
        # co_b takes its pad on the left, clear of the CI stack gate where that steps aside
        "co_b": [x["co_b_sum"] + gate - PAD_HALF],
    }
    for name, places in pads.items():
        for place in places:
            gate_contact(canvas, place, centre[name])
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
    for name in ("vss1", "vss2", "vss3", "vss4", "vss5"):
        rail_contact(canvas, x[name], y["vss"], "VSS")
        rail_contact(canvas, x[name], y["vdd"], "VDD")

    # Strap the nodes that the row visits twice
    n_limit = y["strap_n"] + WIRE - endcap
    p_limit = y["strap_p"] + endcap
    for stage, first, second in (("c", "carry1", "carry2"), ("s", "any1", "any2")):
        for name in (first, second):
            low, _ = canvas.contact_column(x[name], n_low + enclosure, min(n_top[stage] - enclosure, n_limit))
            canvas.m1(x[name] - HALF, low, x[name] + HALF, y["strap_n"] + WIRE)
            _, high = canvas.contact_column(x[name], max(p_bottom[stage] + enclosure, p_limit), p_high - enclosure)
            canvas.m1(x[name] - HALF, y["strap_p"], x[name] + HALF, high)
        track(canvas, x[first] - HALF, x[second] + HALF, y["strap_n"])
        track(canvas, x[first] - HALF, x[second] + HALF, y["strap_p"])

    # Wire co_b from its drains to both of its gates
    # The NMOS side turns up beside the CO riser into the inverter gate, and the PMOS side comes
    # down to the co_b track, which starts past the corner of the CO pin.
    low, _ = canvas.contact_column(x["co_b"], n_low + enclosure, min(n_top["c"] - enclosure, n_limit))
    canvas.m1(x["co_b"] - HALF, low, x["co_b"] + HALF, y["strap_n"] + WIRE)
    _, high = canvas.contact_column(x["co_b"], max(p_bottom["c"] + enclosure, y["co_b"] + endcap), p_high - enclosure)
    canvas.m1(x["co_b"] - HALF, y["co_b"], x["co_b"] + HALF, high)
    corner = math.sqrt(SPACE ** 2 - (pin_low - y["co_b"] - WIRE) ** 2)
    least = outputs["CO"][1] + kdb.GRID * math.ceil(corner / kdb.GRID) + HALF
    most = pads["a"][0] - PAD_METAL - SPACE - HALF
    if least > most:
        raise kdb.LayoutError(f"{canvas.name}: no room for co_b to rise between the CO pin and the first A contact")
    rise = kdb.snap((least + most) / 2)
    track(canvas, x["co_turn"] - HALF, x["co_b"] + HALF, y["strap_n"])
    riser(canvas, x["co_turn"], y["strap_n"], y["a"] + WIRE + endcap)
    track(canvas, x["co_turn"] - HALF, rise + HALF, y["a"])
    riser(canvas, rise, y["a"], y["co_b"] + WIRE)
    track(canvas, rise - HALF, pads["co_b"][-1] + PAD_METAL, y["co_b"])

    # Wire s_b from its drains to the S inverter gate
    # The PMOS side runs over the PMOS and drops to the A track once A has ended, clear of the S pin.
    low, _ = canvas.contact_column(x["s_b"], n_low + enclosure, min(n_top["s"] - enclosure, n_limit))
    canvas.m1(x["s_b"] - HALF, low, x["s_b"] + HALF, y["strap_n"] + WIRE)
    _, high = canvas.contact_column(x["s_b"], max(p_bottom["s"] + enclosure, p_limit), p_high - enclosure)
    canvas.m1(x["s_b"] - HALF, y["strap_p"], x["s_b"] + HALF, high)
    least = pads["a"][-1] + PAD_METAL + SPACE + HALF
    most = outputs["S"][0] - SPACE - HALF
    if least > most:
        raise kdb.LayoutError(f"{canvas.name}: no room for s_b to drop between the last A contact and the S pin")
    drop = kdb.snap((least + most) / 2)
    track(canvas, x["s_b"] - HALF, x["s_turn"] + HALF, y["strap_n"])
    track(canvas, x["s_b"] - HALF, drop + HALF, y["strap_p"])
    riser(canvas, drop, y["a"], y["strap_p"] + WIRE)
    track(canvas, drop - HALF, x["s_turn"] + HALF, y["a"])
    riser(canvas, x["s_turn"], y["strap_n"], y["a"] + WIRE + endcap)

    # Wire the outputs and their pins
    # Each output crosses the row on a riser at its end, so co_b and s_b can turn beside it.
    # Its NMOS takes one contact under the strap track and its PMOS contacts start one space above
    # the turns.
    risers = {"CO": inset + RISER + HALF, "S": inset + body - RISER - HALF}
    above_turns = y["a"] + WIRE + endcap + SPACE + endcap
    for net, name in (("CO", "co"), ("S", "s")):
        rail_contact(canvas, x[name], y["vss"])
        _, high = canvas.contact_column(x[name], max(p_bottom["o"] + enclosure, above_turns), p_high - enclosure)
        canvas.m1(x[name] - HALF, pin_low, x[name] + HALF, high)
        riser(canvas, risers[net], y["vss"], y["strap_p"] + WIRE)
        left, right = outputs[net]
        canvas.pin(net, left, pin_low, right, y["strap_p"] + WIRE)
        canvas.label(net, (left + right) / 2, pin_low + PIN_HEIGHT / 2)
    if x["s_turn"] + HALF + SPACE > risers["S"] - HALF:
        raise kdb.LayoutError(f"{canvas.name}: the s_b turn comes within one space of the S riser")

    # Draw the input pins
    # CI bulges up and B and A bulge down, into the gaps that rows() widened.
    inputs = {"CI": ("ci", pads["ci"][0], 0), "B": ("b", pads["b"][0], -BULGE), "A": ("a", pads["a"][0], -BULGE)}
    for net, (name, first, shift) in inputs.items():
        left = first - PAD_METAL
        bottom = y[name] + shift
        canvas.pin(net, left, bottom, left + pin_length, bottom + PIN_HEIGHT)
        canvas.label(net, left + pin_length / 2, bottom + PIN_HEIGHT / 2)
    return canvas
