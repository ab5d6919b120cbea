# MAJ3 family

import math

from vumaj import cells
from vumaj.cells import Device
from vumaj.layout import kdb

CELLS = ["MAJ3_X1"]
PORTS = ["A", "B", "C", "Y", "VDD", "VSS"]
INPUTS = ["A", "B", "C"]
OUTPUTS = ["Y"]
FUNCTIONS = {"Y": "(A & B) | (A & C) | (B & C)"}
SYMBOLS = ["wn1", "wp1", "wn2", "wp2", "nf_out"]
BACKEND = "kdb"
SITES = 8
SITE_BUDGET = 12

# Sizing grid, widths in um, 3 x 1 x 3 x 3 x 2 = 54 points
# The first stage keeps one PMOS width, so that the output inverter can take two finger counts.
GRID = {
    "wn1": [0.42, 0.52, 0.64],
    "wp1": [0.88],
    "wn2": [0.42, 0.56, 0.74],
    "wp2": [0.64, 0.84, 1.12],
    "nf_out": [1, 2],
}

# Kit composite: Y = nand(nand(A, B), o21ai(A, B, C))
COMPOSITE = [
    ("sg13g2_nand2_1", {"A": "A", "B": "B", "Y": "ab_b"}),
    ("sg13g2_o21ai_1", {"A1": "A", "A2": "B", "B1": "C", "Y": "abc_b"}),
    ("sg13g2_nand2_1", {"A": "ab_b", "B": "abc_b", "Y": "Y"}),
]

PIN_HEIGHT = kdb.VIA1_LANDING[1]
POLY_PAD = kdb.CONT + 2 * kdb.CONT_POLY_ENC

# Site width and Activ clearance from either side, in nm
# Activ starts 0.11 um in, so two flipped copies keep Act.b.
SITE = 480
SIDE = 110


def devices(sizes):
    """A mirror majority gate into an inverter: maj_b = !MAJ(A, B, C), Y = !maj_b."""
    wn1, wp1, wn2, wp2, count = (sizes[symbol] for symbol in SYMBOLS)
    return [
        # Pull-down of maj_b
        Device("MN1", "n", "shared_n", "B", "VSS", wn1),
        Device("MN2", "n", "shared_n", "A", "VSS", wn1),
        Device("MN3", "n", "maj_b", "C", "shared_n", wn1),
        Device("MN4", "n", "maj_b", "A", "series_n", wn1),
        Device("MN5", "n", "series_n", "B", "VSS", wn1),

        # Pull-up of maj_b, the same network
        Device("MP1", "p", "shared_p", "B", "VDD", wp1),
        Device("MP2", "p", "shared_p", "A", "VDD", wp1),
        Device("MP3", "p", "maj_b", "C", "shared_p", wp1),
        Device("MP4", "p", "maj_b", "A", "series_p", wp1),
        Device("MP5", "p", "series_p", "B", "VDD", wp1),

        # Output inverter
        Device("MN6", "n", "Y", "maj_b", "VSS", wn2 * count, count),
        Device("MP6", "p", "Y", "maj_b", "VDD", wp2 * count, count),
    ]


def columns(count):
    """Gate and contact centres from the left: B A C A B of the first stage, then the inverter's fingers."""
    half = kdb.CONT // 2
    step = half + kdb.CONT_GATE + kdb.GATE_L // 2
    contacts = [SIDE + kdb.CONT_ACT_ENC + half + index * 2 * step for index in range(4)]
    gates = [column + step for column in contacts]
    gates.append(gates[3] + kdb.GATE_L + kdb.POLY_SPACE)
    contacts.append(gates[4] + step)
    lefts, fingers = kdb.finger_columns(contacts[4], count)
    gates += [left + kdb.GATE_L // 2 for left in lefts]
    contacts += fingers[1:]
    return gates, contacts


def inverter_right(count):
    """Right Activ edge of an output inverter of count fingers."""
    return columns(count)[1][-1] + kdb.CONT // 2 + kdb.CONT_ACT_ENC


def sites(sizes):
    """Sites that the row needs for the output inverter's fingers, whether or not they fit the budget."""
    count = sizes["nf_out"]
    problem = cells.finger_problem(count)
    if problem:
        raise kdb.FingerError(f"{CELLS[0]}: finger count nf_out = {count!r} {problem}")
    return max(SITES, math.ceil((inverter_right(count) + SIDE) / SITE))


def nm(sizes, symbol):
    return round(sizes[symbol] * 1000)


def poly_contact(canvas, x, y, metal=True):
    """A contact on a poly pad centred on (x, y), with an optional Metal1 pad along the row."""
    half = kdb.CONT // 2
    reach = half + kdb.CONT_POLY_ENC
    canvas.poly(x - reach, y - reach, x + reach, y + reach)
    canvas.contact(x, y)
    if metal:
        canvas.m1(x - half - kdb.M1_ENDCAP, y - half, x + half + kdb.M1_ENDCAP, y + half)


def layout(canvas, sizes):
    """Gate columns B A C A B maj_b on one strip, with B joined over the PMOS and maj_b wired as a C.

    The output inverter's fingers follow the shared rail contact, Y and the rails taking turns, and
    a poly bar joins their gates between the strips.
    """
    wn1, wp1 = nm(sizes, "wn1"), nm(sizes, "wp1")
    wn2 = kdb.finger_width(canvas.name, sizes, "wn2", "nf_out")
    wp2 = kdb.finger_width(canvas.name, sizes, "wp2", "nf_out")
    count = sizes["nf_out"]
    kdb.check_room(canvas.name, "nf_out", count, inverter_right(count) + SIDE, SITE_BUDGET * SITE)
    canvas.frame()
    bounds = canvas.limits()
    gate = kdb.GATE_L
    contact = kdb.CONT
    half = contact // 2
    space = kdb.M1_SPACE
    enclosure = kdb.CONT_ACT_ENC
    pad_clear = half + kdb.POLY_CONT_ACT

    def refuse(symbol, value, reason):
        raise kdb.LayoutError(f"{canvas.name}: {symbol} = {value} nm {reason}")

    # Place the columns by their centres
    left = SIDE
    gates, contacts = columns(count)
    right = inverter_right(count)

    # Set the diffusion bands
    # The first stage's PMOS stops lower than the inverter's, so that B's poly loop fits under the VDD ties.
    loop = (bounds["tie_high_bottom"] - kdb.POLY_ACT - gate, bounds["tie_high_bottom"] - kdb.POLY_ACT)
    n_low = bounds["n_low"]
    p_top = min(bounds["p_high"], loop[0] - kdb.POLY_SPACE - kdb.POLY_ENDCAP)
    p_top_out = bounds["p_high"]
    n_top = n_low + wn1
    n_top_out = n_low + wn2
    p_bottom = p_top - wp1
    p_bottom_out = p_top_out - wp2

    # Stack the rows: shared and maj_b wires, the B and C pins, the A pin, shared and maj_b wires
    short_top = n_low + enclosure + contact + kdb.M1_ENDCAP
    row1 = max(short_top + space + kdb.M1_WIDTH + space + PIN_HEIGHT // 2, n_top + pad_clear)
    row0 = (row1 - PIN_HEIGHT // 2 - space - kdb.M1_WIDTH, row1 - PIN_HEIGHT // 2 - space)
    row2 = row1 + PIN_HEIGHT + space
    row4 = (row2 + PIN_HEIGHT // 2 + space, row2 + PIN_HEIGHT // 2 + space + kdb.M1_WIDTH)
    vdd_low = p_top - enclosure - contact

    # Check each size against its band
    for symbol, width, top in (("wn1", wn1, n_top), ("wn2", wn2, n_top_out)):
        if top > bounds["n_high"]:
            refuse(symbol, width, f"leaves the NMOS band (top {top} nm, limit {bounds['n_high']} nm)")
        if top - enclosure < short_top - kdb.M1_ENDCAP:
            refuse(symbol, width, "is too narrow for a contact")
    for symbol, width, bottom in (("wp1", wp1, p_bottom), ("wp2", wp2, p_bottom_out)):
        if bottom < bounds["p_low"]:
            refuse(symbol, width, f"leaves the PMOS band (bottom {bottom} nm, limit {bounds['p_low']} nm)")
        if bottom + enclosure > vdd_low:
            refuse(symbol, width, "is too narrow for the VDD contacts")
    if p_bottom < row2 + pad_clear:
        refuse("wn1", wn1, f"with wp1 = {wp1} nm leaves no room for the A contacts (the PMOS starts at {p_bottom} nm, "
                           f"they need {row2 + pad_clear} nm)")

    # Draw the diffusion
    # Each stage has its own boxes, which overlap at the shared VSS and VDD column and keep Gat.d to
    # the other stage's gates.
    stage_end = gates[5] - gate // 2 - kdb.POLY_ACT
    inverter_start = gates[4] + gate // 2 + kdb.POLY_ACT
    canvas.activ(left, n_low, stage_end, n_top)
    canvas.activ(inverter_start, n_low, right, n_top_out)
    canvas.activ(left, p_bottom, stage_end, p_top)
    canvas.activ(inverter_start, p_bottom_out, right, p_top_out)

    # Draw the gates and B's loop
    low_end = n_low - kdb.POLY_ENDCAP
    for index, centre in enumerate(gates):
        top = loop[1] if index in (0, 4) else p_top + kdb.POLY_ENDCAP
        if index >= 5:
            top = p_top_out + kdb.POLY_ENDCAP
        canvas.gate(centre - gate // 2, low_end, top)
    canvas.poly(gates[0] - gate // 2, loop[0], gates[4] + gate // 2, loop[1])

    # Tie the sources to the rails
    for index, n_limit, p_limit in ((1, n_top, p_bottom),
                                    (4, min(n_top, n_top_out), max(p_bottom, p_bottom_out))):
        x = contacts[index]
        _, high = canvas.contact_column(x, n_low + enclosure, min(n_limit - enclosure, row0[0] - space - kdb.M1_ENDCAP))
        canvas.m1(x - half, 0, x + half, high)
        low, _ = canvas.contact_column(x, max(p_limit + enclosure, row4[1] + space + kdb.M1_ENDCAP), p_top - enclosure)
        canvas.m1(x - half, low, x + half, canvas.height)

    # Strap the shared nodes and maj_b
    for index in (0, 2, 3):
        x = contacts[index]
        low, _ = canvas.contact_column(x, n_low + enclosure, min(n_top - enclosure, row0[1] - kdb.M1_ENDCAP))
        canvas.m1(x - half, low, x + half, row0[1])
        _, high = canvas.contact_column(x, max(p_bottom + enclosure, row4[0] + kdb.M1_ENDCAP), p_top - enclosure)
        canvas.m1(x - half, row4[0], x + half, high)
    canvas.m1(contacts[0] - half, row0[0], contacts[2] + half, row0[1])
    canvas.m1(contacts[0] - half, row4[0], contacts[2] + half, row4[1])

    # Join maj_b over the inverter gate
    # The contact sits left of the gate centre, so the strap keeps M1.b to the Y contacts.
    strap_right = contacts[5] - half - space
    strap_left = strap_right - kdb.M1_WIDTH
    strap = (strap_left + strap_right) // 2
    canvas.m1(contacts[3] - half, row0[0], strap_right, row0[1])
    canvas.m1(contacts[3] - half, row4[0], strap_right, row4[1])
    canvas.m1(strap_left, row0[0], strap_right, row4[1])
    inverter_low = max(n_top, n_top_out) + pad_clear
    inverter_high = min(p_bottom, p_bottom_out) - pad_clear
    maj_y = kdb.snap((inverter_low + inverter_high) / 2)
    poly_contact(canvas, strap, maj_y, metal=False)

    # Join the inverter gates on a bar between the strips
    if count > 1:
        canvas.poly(strap, maj_y - gate // 2, gates[-1] + gate // 2, maj_y + gate // 2)

    # Tie the inverter's outer sources to the rails
    n_rail_top = 0
    p_rail_bottom = canvas.height
    for x in contacts[6::2]:
        _, high = canvas.contact_column(x, n_low + enclosure, n_top_out - enclosure)
        canvas.m1(x - half, 0, x + half, high)
        n_rail_top = max(n_rail_top, high)
        low, _ = canvas.contact_column(x, p_bottom_out + enclosure, p_top_out - enclosure)
        canvas.m1(x - half, low, x + half, canvas.height)
        p_rail_bottom = min(p_rail_bottom, low)

    # Strap the Y drains from strip to strip
    for x in contacts[5::2]:
        low, _ = canvas.contact_column(x, n_low + enclosure, n_top_out - enclosure)
        _, high = canvas.contact_column(x, p_bottom_out + enclosure, p_top_out - enclosure)
        canvas.m1(x - half, low, x + half, high)

    # Place the Y pin
    pin_length = round(canvas.template["tracks"]["Metal2"]["x_pitch"] * 1000) + kdb.VIA1_LANDING[0]
    y_right = canvas.width - kdb.PIN_SIDE
    if count == 1:
        # The pin runs under the shared wires, right of the VSS column, and stops kdb.PIN_SIDE short of the side.
        y_left = y_right - pin_length
        y_top = row0[0] - space
        if y_left < contacts[4] + half + space or y_left > contacts[5] - half:
            raise kdb.LayoutError(f"{canvas.name}: the Y pin has no room between the VSS column and the side")
        y_bottom = y_top - PIN_HEIGHT
    else:
        # The pin crosses the fingers between the strips, clear of the rail ties.
        y_left = contacts[5] - half
        y_bottom = kdb.snap((n_rail_top + p_rail_bottom - PIN_HEIGHT) / 2)
        y_top = y_bottom + PIN_HEIGHT
        if y_bottom < n_rail_top + space or y_top > p_rail_bottom - space:
            raise kdb.LayoutError(f"{canvas.name}: wn2 = {wn2} nm and wp2 = {wp2} nm leave no room for the Y pin "
                                  f"between the rail ties ({n_rail_top} nm to {p_rail_bottom} nm)")
        canvas.m1(y_left, y_bottom, contacts[-1] + half, y_top)
    canvas.pin("Y", y_left, y_bottom, y_right, y_top)
    canvas.label("Y", (y_left + y_right) / 2, (y_bottom + y_top) / 2)

    # Wire A through the mouth of maj_b
    # The second contact moves left, clear of the B column.
    a_first = gates[1]
    a_second = gates[4] - gate // 2 - kdb.POLY_SPACE - POLY_PAD // 2
    poly_contact(canvas, a_first, row2)
    poly_contact(canvas, a_second, row2)
    a_left = a_first - half - kdb.M1_ENDCAP
    a_right = a_second + half + kdb.M1_ENDCAP
    canvas.pin("A", a_left, row2 - PIN_HEIGHT // 2, a_right, row2 + PIN_HEIGHT // 2)
    canvas.label("A", (a_left + a_right) / 2, row2)

    # Wire C one row down
    # Its pad sits between the two A pads, far enough along the row that the pad corners keep Gat.b.
    rise = row2 - row1 - POLY_PAD
    apart = kdb.snap(math.sqrt(kdb.POLY_SPACE ** 2 - rise ** 2) + kdb.GRID / 2)
    c_pad = kdb.snap((a_first + a_second) / 2)
    c_pad = min(max(c_pad, a_first + POLY_PAD + apart), a_second - POLY_PAD - apart)
    poly_contact(canvas, c_pad, row1)
    c_left = c_pad - half - kdb.M1_ENDCAP
    c_right = strap_left - space
    canvas.pin("C", c_left, row1 - PIN_HEIGHT // 2, c_right, row1 + PIN_HEIGHT // 2)
    canvas.label("C", (c_left + c_right) / 2, row1)

    # Wire B left of C
    poly_contact(canvas, gates[0], row1)
    b_left = max(contacts[0] - half, kdb.PIN_SIDE)
    b_right = c_left - space
    canvas.pin("B", b_left, row1 - PIN_HEIGHT // 2, b_right, row1 + PIN_HEIGHT // 2)
    canvas.label("B", (b_left + b_right) / 2, row1)
    return canvas
