# XOR2 case family for the sizing tests

import klayout.db as db

from vumaj.cells import Device
from vumaj.layout import kdb

CELLS = ["XORCASE_X1"]
PORTS = ["A", "B", "Y", "VDD", "VSS"]
INPUTS = ["A", "B"]
OUTPUTS = ["Y"]
FUNCTIONS = {"Y": "A ^ B"}
SYMBOLS = ["variant"]

# Flaws drawn on purpose: a floating Metal1 bar too close to supply Metal1 (M1.b), or the NMOS
# drawn 0.06 um wider than the schematic, so the LVS match fails
NO_FLAW, SPACING_FLAW, WIDTH_FLAW = "none", "spacing", "width"

# Each candidate of a test grid is a numbered variant
VARIANTS = {
    1: {"wn": 0.5, "wp": 1.01, "flaw": NO_FLAW},
    2: {"wn": 0.42, "wp": 1.01, "flaw": SPACING_FLAW},
    3: {"wn": 0.5, "wp": 1.01, "flaw": WIDTH_FLAW},
    4: {"wn": 0.42, "wp": 1.01, "flaw": NO_FLAW},
    5: {"wn": 0.42, "wp": 0.98, "flaw": NO_FLAW, "schematic_fingers": 2},
}


def variant(sizes):
    number = sizes["variant"]
    if number not in VARIANTS:
        raise kdb.LayoutError(f"XORCASE_X1: no variant {number}")
    return VARIANTS[number]
BACKEND = "kdb"
SITES = 8
SITE_BUDGET = 8
GRID = {"variant": [1, 2]}

# Energy is left out of the choice, so variant 1 wins over variant 4, which the three-term product picks
CHOICE = ("delay_ps", "area_um2")


def devices(sizes):
    """A NOR2 into an AOI21: Y = !(A B + !(A + B))."""
    wn, wp = variant(sizes)["wn"], variant(sizes)["wp"]
    fingers = variant(sizes).get("schematic_fingers", 1)
    return [
        # NOR2 to the internal node nor
        Device("MN1", "n", "VSS", "B", "nor", wn),
        Device("MN2", "n", "nor", "A", "VSS", wn),
        Device("MP1", "p", "nor", "B", "norp", wp, fingers),
        Device("MP2", "p", "norp", "A", "VDD", wp, fingers),

        # AOI21 to Y
        Device("MN3", "n", "VSS", "B", "stack", wn),
        Device("MN4", "n", "stack", "A", "Y", wn),
        Device("MN5", "n", "Y", "nor", "VSS", wn),
        Device("MP3", "p", "VDD", "B", "pull", wp, fingers),
        Device("MP4", "p", "pull", "A", "VDD", wp, fingers),
        Device("MP5", "p", "pull", "nor", "Y", wp, fingers),
    ]


def layout(canvas, sizes):
    """The XOR2 recipe as it stood for XOR2_X1's first landing, with the flaw asked for."""
    chosen = variant(sizes)
    flaw = chosen["flaw"]
    drawn = dict(chosen, wn=chosen["wn"] + 0.06) if flaw == WIDTH_FLAW else chosen
    recipe(canvas, drawn)
    if flaw == SPACING_FLAW:
        too_close(canvas)
    return canvas


def too_close(canvas):
    """Place a floating Metal1 bar of 0.2 by 0.46 um 0.1 um from supply Metal1, in the first spot of scan order.

    The bar keeps 0.3 um from every signal's Metal1, so it couples to a supply alone and the
    candidate scores as its twin without the flaw does.
    """
    metal = db.Region(canvas.cell.shapes(canvas.layers["Metal1"])).merged()
    supply = db.Region([polygon for polygon in metal.each()
                        if polygon.bbox().bottom < 0 or polygon.bbox().top > canvas.height])
    signals = metal - supply
    near, far = supply.sized(99), supply.sized(150)
    for y in range(0, canvas.height, 10):
        for x in range(0, canvas.width - 200, 10):
            square = db.Region(db.Box(x, y, x + 200, y + 460))
            if (square & near).is_empty() and not (square & far).is_empty() \
                    and (square & signals.sized(300)).is_empty():
                canvas.m1(x, y, x + 200, y + 460)
                return
    raise kdb.LayoutError(f"{canvas.name}: no spot for the spacing flaw")


def recipe(canvas, sizes):
    """Five gate columns B A B A nor, one NMOS strip, PMOS broken before the last column."""
    wn = round(sizes["wn"] * 1000)
    wp = round(sizes["wp"] * 1000)
    canvas.frame()
    bounds = canvas.limits()
    gate = kdb.GATE_L
    contact = kdb.CONT
    half = contact // 2
    space = kdb.M1_SPACE

    # Columns, as the left edge of each gate and the centre of each contact
    # Activ starts 0.12 um in, so it keeps Act.b to kit Activ as close as 0.11 um to their side.
    left = 120
    pitch = kdb.CONT_GATE + contact + kdb.CONT_GATE + gate
    d0 = left + kdb.CONT_ACT_ENC + half
    gates = [d0 + half + kdb.CONT_GATE + index * pitch for index in range(4)]
    contacts = [d0] + [column + gate + kdb.CONT_GATE + half for column in gates]
    p_break_end = contacts[4] + half + kdb.CONT_ACT_ENC
    p_restart = p_break_end + kdb.ACT_SPACE
    d4_pmos = p_restart + kdb.CONT_ACT_ENC + half
    gates.append(d4_pmos + half + kdb.CONT_GATE)
    contacts.append(gates[4] + gate + kdb.CONT_GATE + half)
    right = contacts[5] + half + kdb.CONT_ACT_ENC

    # Poly loops under the NMOS (B) and over the PMOS (A)
    loop_low = (bounds["tie_low_top"] + kdb.POLY_ACT, bounds["tie_low_top"] + kdb.POLY_ACT + gate)
    loop_high = (bounds["tie_high_bottom"] - kdb.POLY_ACT - gate, bounds["tie_high_bottom"] - kdb.POLY_ACT)
    n_low = max(bounds["n_low"], loop_low[1] + kdb.POLY_SPACE + kdb.POLY_ENDCAP)
    p_high = min(bounds["p_high"], loop_high[0] - kdb.POLY_SPACE - kdb.POLY_ENDCAP)

    # Tracks, from the rails inwards
    n_high = n_low + wn
    short_top = n_low + kdb.CONT_ACT_ENC + contact + kdb.M1_ENDCAP
    low_track = (short_top + space, short_top + space + kdb.VIA1_LANDING[1])
    channel_low = max(low_track[1] + space, n_high + 160)
    channel = (channel_low, channel_low + kdb.VIA1_LANDING[1])
    gate_y = channel_low + kdb.VIA1_LANDING[1] // 2
    p_low_track = (channel[1] + space, channel[1] + space + kdb.M1_WIDTH)
    p_mid_track = (p_low_track[1] + space, p_low_track[1] + space + kdb.M1_WIDTH)
    p_low = p_high - wp
    if n_high > bounds["n_high"]:
        raise kdb.LayoutError(f"{canvas.name}: wn = {wn} nm leaves the NMOS band (top {n_high} nm)")
    if p_low < max(bounds["p_low"], gate_y + half + kdb.POLY_CONT_ACT):
        raise kdb.LayoutError(f"{canvas.name}: wp = {wp} nm leaves the PMOS band (bottom {p_low} nm)")
    if p_high - kdb.CONT_ACT_ENC < p_mid_track[1] + space + kdb.M1_ENDCAP + contact:
        raise kdb.LayoutError(f"{canvas.name}: no room for the VDD contact above the tracks")

    # Diffusion
    canvas.activ(left, n_low, right, n_high)
    canvas.activ(left, p_low, p_break_end, p_high)
    canvas.activ(p_restart, p_low, right, p_high)

    # Gates: B A B A nor
    low_end = n_low - kdb.POLY_ENDCAP
    high_end = p_high + kdb.POLY_ENDCAP
    for index, column in enumerate(gates):
        bottom = loop_low[0] if index in (0, 2) else low_end
        top = loop_high[1] if index in (1, 3) else high_end
        canvas.gate(column, bottom, top)
    canvas.poly(gates[0], loop_low[0], gates[2] + gate, loop_low[1])
    canvas.poly(gates[1], loop_high[0], gates[3] + gate, loop_high[1])

    # NMOS contacts
    n_range = (n_low + kdb.CONT_ACT_ENC, n_high - kdb.CONT_ACT_ENC)
    short = (n_range[0], n_range[0] + contact)
    canvas.contact_column(contacts[0], *short)
    canvas.m1(contacts[0] - half, 0, contacts[0] + half, short_top)
    canvas.contact_column(contacts[1], *n_range)
    canvas.m1(contacts[1] - half, n_range[0], contacts[1] + half, low_track[1])
    canvas.contact_column(contacts[2], *n_range)
    canvas.m1(contacts[2] - half, 0, contacts[2] + half, n_range[1])
    canvas.contact_column(contacts[4], *n_range)
    canvas.m1(contacts[4] - half, n_range[0], contacts[4] + half, low_track[1])
    canvas.contact_column(contacts[5], *short)
    canvas.m1(contacts[5] - half, 0, contacts[5] + half, short_top)

    # PMOS contacts
    p_range = (p_low + kdb.CONT_ACT_ENC, p_high - kdb.CONT_ACT_ENC)
    above_low = (p_low_track[1] + space + kdb.M1_ENDCAP, p_range[1])
    above_mid = (p_mid_track[1] + space + kdb.M1_ENDCAP, p_range[1])
    top = canvas.height
    low, _ = canvas.contact_column(contacts[0], *p_range)
    canvas.m1(contacts[0] - half, low_track[0], contacts[0] + half, low)
    low, high = canvas.contact_column(contacts[2], max(p_range[0], above_low[0]), p_range[1])
    canvas.m1(contacts[2] - half, low, contacts[2] + half, top)
    low, high = canvas.contact_column(contacts[3], max(p_range[0], above_low[0]), p_range[1])
    canvas.m1(contacts[3] - half, p_mid_track[0], contacts[3] + half, high)
    low, high = canvas.contact_column(contacts[4], max(p_range[0], above_mid[0]), p_range[1])
    canvas.m1(contacts[4] - half, low, contacts[4] + half, top)
    low, high = canvas.contact_column(d4_pmos, max(p_range[0], above_low[0]), p_range[1])
    canvas.m1(d4_pmos - half, p_mid_track[0], d4_pmos + half, high)
    low, high = canvas.contact_column(contacts[5], max(p_range[0], above_low[0]), p_range[1])

    # Node nor: NMOS drain, PMOS drain, gate of the last column
    canvas.m1(contacts[0] - half, low_track[0], contacts[1] + half, low_track[1])
    canvas.m1(contacts[0] - half, p_low_track[0], gates[4] + gate // 2 + half, p_low_track[1])
    drop = gates[4] + gate // 2
    canvas.m1(drop - half, gate_y - half, drop + half, p_low_track[1])
    canvas.poly_contact(drop, gate_y)

    # Node pull between the PMOS contacts either side of column four
    canvas.m1(contacts[3] - half, p_mid_track[0], d4_pmos + half, p_mid_track[1])

    # Output Y: NMOS drain along the low track, round the nor contact to the PMOS drain
    output_x = contacts[5] + half + kdb.M1_WIDTH // 2
    canvas.pin("Y", contacts[4] - half, low_track[0], output_x + kdb.M1_WIDTH // 2, low_track[1])
    canvas.label("Y", (contacts[4] + output_x) / 2, sum(low_track) / 2)
    canvas.m1(output_x - kdb.M1_WIDTH // 2, low_track[0], output_x + kdb.M1_WIDTH // 2, high)

    # Inputs in the channel
    a_gate = gates[3] + gate // 2
    b_gate = gates[2] + gate // 2
    a_left = a_gate - half - kdb.M1_ENDCAP
    a_right = drop - half - kdb.M1_ENDCAP - space
    b_left = contacts[0] + half + space
    b_right = a_left - space
    canvas.poly_contact(a_gate, gate_y)
    canvas.poly_contact(b_gate, gate_y)
    canvas.pin("A", a_left, channel[0], a_right, channel[1])
    canvas.label("A", (a_left + a_right) / 2, gate_y)
    canvas.pin("B", b_left, channel[0], b_right, channel[1])
    canvas.label("B", (b_left + b_right) / 2, gate_y)
    return canvas
