# C2 family

from vumaj import cells
from vumaj.cells import Device
from vumaj.layout import kdb

CELLS = ["C2R_X1"]
PORTS = ["A", "B", "RESET_B", "Q", "VDD", "VSS"]
INPUTS = ["A", "B", "RESET_B"]
OUTPUTS = ["Q"]
FUNCTIONS = {}
STATE = {"output": "Q", "node": "IQ", "reset": "RESET_B", "set_when": "A & B", "clear_when": "!A & !B"}
SYMBOLS = ["wn1", "wp1", "wn2", "wp2", "nf_out", "wn_r", "wp_r"]
BACKEND = "kdb"
SITES = 9

# Site width in nm, and the widest row that nf_out may take
SITE_WIDTH = 480
SITE_BUDGET = 12

# The three C-elements of the Chisel Async Test tile, built of kit cells, for the comparison
TILES = [
    "tests/cases/tiles/c2_tile_ao.spice",
    "tests/cases/tiles/c2_tile_mux.spice",
    "tests/cases/tiles/c2_tile_nor.spice",
]

# Sizing grid in um, 1 x 1 x 2 x 2 x 2 x 3 x 2 = 48 points
# wn1 and wp1 hold their chosen values to leave room for nf_out and the reset devices. wn_r stops at
# NW.d, and wp_r at Cnt.e to the RESET_B poly contact on t2.
GRID = {
    "wn1": [0.58],
    "wp1": [0.84],
    "wn2": [0.46, 0.55],
    "wp2": [0.74, 0.90],
    "nf_out": [1, 2],
    "wn_r": [0.55, 0.75, 0.96],
    "wp_r": [0.60, 1.075],
}

HALF = kdb.CONT // 2
PAD_HALF = HALF + kdb.CONT_POLY_ENC
WIRE = kdb.M1_WIDTH
SPACE = kdb.M1_SPACE
ENDCAP = kdb.M1_ENDCAP
PIN_HEIGHT = kdb.VIA1_LANDING[1]
GATE = kdb.GATE_L
ENCLOSURE = kdb.CONT_ACT_ENC
# Contact centre to gate edge, and gate pitch with and without a contact between
STEP = HALF + kdb.CONT_GATE
PITCH = GATE + 2 * STEP
TIGHT = GATE + kdb.POLY_SPACE
# Contact centre to the nearest Activ edge for a contact on poly
PAD_CLEAR = HALF + kdb.POLY_CONT_ACT
# Least Activ beyond a gate on its source or drain side (Act.c)
SOURCE_EXTENSION = 230
# Least offset along the row between poly pads on the two pin tracks, whose pads lie 90 nm apart
DIAGONAL = 160
# Space from a rail to a strap that runs beside it for more than 1 um (M1.e)
RAIL_SPACE = 220

# Centre of the lower pin track, fixed so that every size symbol has a band of its own
TRACK = 1615


def devices(sizes):
    """Reset majority gate into an inverter: q_b = !(MAJ(A, B, Q) & RESET_B), Q = !q_b."""
    wn1, wp1, wn2, wp2, nf_out, wn_r, wp_r = (sizes[symbol] for symbol in SYMBOLS)
    return [
        # Pull-down of q_b, MAJ3's network over reset_n
        Device("MN1", "n", "shared_n", "B", "reset_n", wn1),
        Device("MN2", "n", "shared_n", "A", "reset_n", wn1),
        Device("MN3", "n", "q_b", "Q", "shared_n", wn1),
        Device("MN4", "n", "q_b", "A", "series_n", wn1),
        Device("MN5", "n", "series_n", "B", "reset_n", wn1),
        Device("MN6", "n", "reset_n", "RESET_B", "VSS", wn_r),

        # Pull-up of q_b, the same network with its stacks reversed, and the reset PMOS beside it
        Device("MP1", "p", "q_b", "B", "shared_p", wp1),
        Device("MP2", "p", "q_b", "A", "shared_p", wp1),
        Device("MP3", "p", "shared_p", "Q", "VDD", wp1),
        Device("MP4", "p", "q_b", "B", "series_p", wp1),
        Device("MP5", "p", "series_p", "A", "VDD", wp1),
        Device("MP6", "p", "q_b", "RESET_B", "VDD", wp_r),

        # Output inverter, nf_out fingers
        Device("MN7", "n", "Q", "q_b", "VSS", wn2 * nf_out, nf_out),
        Device("MP7", "p", "Q", "q_b", "VDD", wp2 * nf_out, nf_out),
    ]


def nm(sizes, symbol):
    return round(sizes[symbol] * 1000)


def columns(width, count):
    """Gate and contact centres along the row, in nm, with the diffusion centred in the cell.

    Also gives the inverter's gate left edges and its contacts short of the shared supply column.
    """
    gates, contacts = kdb.finger_columns(0, count)
    x = {"out": contacts[-2]}
    x["inverter"] = gates[-1] + GATE // 2

    # The inverter gate takes a q_b contact with a Metal1 endcap beside the Q column. The RESET_B
    # diffusion starts Cnt.e past that contact and runs Act.c before its gate, so that the RESET_B
    # devices may be wider than the inverter's. This gap is 120 nm wider than a pitch.
    x["pad"] = x["out"] + HALF + SPACE + ENDCAP + HALF
    x["reset_start"] = x["pad"] + HALF + kdb.POLY_CONT_ACT
    x["reset"] = x["reset_start"] + SOURCE_EXTENSION + GATE // 2
    x["supply"] = (x["inverter"] + x["reset"]) // 2
    x["b_series"] = x["reset"] + PITCH
    x["join1"] = (x["reset"] + x["b_series"]) // 2
    x["a_series"] = x["b_series"] + TIGHT
    x["middle"] = x["a_series"] + GATE // 2 + STEP
    x["q"] = x["middle"] + STEP + GATE // 2
    x["shared1"] = x["q"] + GATE // 2 + STEP
    x["a_shared"] = x["shared1"] + STEP + GATE // 2
    x["join2"] = x["a_shared"] + GATE // 2 + STEP
    x["b_shared"] = x["join2"] + STEP + GATE // 2
    x["shared2"] = x["b_shared"] + GATE // 2 + STEP
    edge = HALF + ENCLOSURE
    shift = kdb.snap((width - x["shared2"] - 2 * edge) / 2) + edge
    return ({name: value + shift for name, value in x.items()},
            [gate + shift for gate in gates], [contact + shift for contact in contacts[:-1]])


def row_length(sizes, name=CELLS[0]):
    """Row in nm that the cell needs at these sizes, Act.b to its neighbours included."""
    count = sizes["nf_out"]
    problem = cells.finger_problem(count)
    if problem:
        raise kdb.FingerError(f"{name}: finger count nf_out = {count!r} {problem}")
    x, _, contacts = columns(0, count)
    edge = HALF + ENCLOSURE

    # Keep the Q pin PIN_SIDE in when an odd count puts a Q column first
    margin = kdb.ACT_SPACE // 2
    if count % 2:
        margin = max(margin, kdb.PIN_SIDE - ENCLOSURE)
    return x["shared2"] - contacts[0] + 2 * edge + 2 * margin


def sites(sizes):
    """Least whole number of sites for the row, whether or not it fits the budget."""
    return -(-row_length(sizes) // SITE_WIDTH)


def poly_pad(canvas, x, y):
    canvas.poly(x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF)
    canvas.contact(x, y)


def layout(canvas, sizes):
    """Gates inverter, RESET_B, B A Q A B on one strip per row, with B's ends joined over the PMOS."""
    wn1, wp1, wn_r, wp_r = (nm(sizes, symbol) for symbol in ("wn1", "wp1", "wn_r", "wp_r"))
    wn2 = kdb.finger_width(canvas.name, sizes, "wn2", "nf_out")
    wp2 = kdb.finger_width(canvas.name, sizes, "wp2", "nf_out")
    count = sizes["nf_out"]
    kdb.check_room(canvas.name, "nf_out", count, row_length(sizes, canvas.name), SITE_BUDGET * SITE_WIDTH)
    canvas.frame()
    bounds = canvas.limits()
    x, fingers, contacts = columns(canvas.width, count)
    outputs = contacts[::-2]
    supplies = contacts[-2::-2]
    rail = round(canvas.template["rails"]["VSS"]["width"] * 500)
    pin_length = round(canvas.template["tracks"]["Metal2"]["x_pitch"] * 1000) + kdb.VIA1_LANDING[0]

    def refuse(symbol, value, reason):
        raise kdb.LayoutError(f"{canvas.name}: {symbol} = {value} nm {reason}")

    # Stack the channel: q_b strap, t1 (Q and B pins), t2 (RESET_B and A pins), q_b strap
    # The inverter gate carries q_b across both pin tracks, from a contact under t1 to one over t2.
    t1 = TRACK
    t2 = t1 + PIN_HEIGHT + SPACE
    low_strap = t1 - PIN_HEIGHT // 2 - SPACE - WIRE // 2
    high_strap = t2 + PIN_HEIGHT // 2 + SPACE + WIRE // 2
    upper_contact = t2 - PIN_HEIGHT // 2 + HALF

    # Set the diffusion bands
    # The network PMOS stops lower than the inverter's, so that B's poly loop fits under the VDD ties.
    loop = (bounds["tie_high_bottom"] - kdb.POLY_ACT - GATE, bounds["tie_high_bottom"] - kdb.POLY_ACT)
    n_low = bounds["n_low"]
    p_top = loop[0] - kdb.POLY_SPACE - kdb.POLY_ENDCAP
    p_top_out = bounds["p_high"]
    reset_strap = (rail + RAIL_SPACE, rail + RAIL_SPACE + WIRE)
    shared_strap = (canvas.height - rail - RAIL_SPACE - WIRE, canvas.height - rail - RAIL_SPACE)
    short_low = n_low + ENCLOSURE
    tall_low = reset_strap[1] + SPACE + ENDCAP
    under_strap = low_strap - WIRE // 2 - SPACE - ENDCAP
    p_short_low = high_strap + WIRE // 2 + SPACE + ENDCAP
    under_shared = shared_strap[0] - SPACE - ENDCAP

    # Check each size against its band
    # The RESET_B PMOS shares its q_b column with the network PMOS, so the two must overlap by a contact.
    # The RESET_B NMOS starts clear of the q_b pad under t1, so only the RESET_B pad on t2 is over it.
    widths = {"wn1": wn1, "wn2": wn2, "wn_r": wn_r, "wp1": wp1, "wp2": wp2, "wp_r": wp_r}
    n_top = {"wn1": n_low + wn1, "wn2": n_low + wn2, "wn_r": n_low + wn_r}
    p_bottom = {"wp1": p_top - wp1, "wp2": p_top_out - wp2, "wp_r": p_top_out - wp_r}
    contact = kdb.CONT + 2 * ENCLOSURE
    n_band = {"wn1": (tall_low - ENCLOSURE + contact, min(bounds["n_high"], t1 - PAD_CLEAR)),
              "wn2": (n_low + contact, low_strap - PAD_CLEAR),
              "wn_r": (n_low + contact, min(bounds["n_high"], t2 - PAD_CLEAR))}
    p_floor = max(bounds["p_low"], t2 + PAD_CLEAR)
    p_band = {"wp1": (p_floor, min(p_top - contact, under_shared - kdb.CONT - ENCLOSURE)),
              "wp2": (p_floor, p_top_out - contact),
              "wp_r": (p_floor, p_top - contact)}
    for symbol, top in n_top.items():
        low, high = n_band[symbol]
        if top > high:
            refuse(symbol, widths[symbol], f"leaves the NMOS band (top {top} nm, limit {high} nm)")
        if top < low:
            refuse(symbol, widths[symbol], f"is too narrow for its contacts (top {top} nm, least {low} nm)")
    for symbol, bottom in p_bottom.items():
        low, high = p_band[symbol]
        if bottom < low:
            refuse(symbol, widths[symbol], f"leaves the PMOS band (bottom {bottom} nm, limit {low} nm)")
        if bottom > high:
            refuse(symbol, widths[symbol], f"is too narrow for its contacts (bottom {bottom} nm, most {high} nm)")

    # Draw the diffusion
    # Each group has its own boxes, which overlap at the shared columns and keep Gat.d to the other
    # group's gates: the inverter, the RESET_B devices and the network.
    left = contacts[0] - HALF - ENCLOSURE
    right = x["shared2"] + HALF + ENCLOSURE
    inverter_end = x["reset"] - GATE // 2 - kdb.POLY_ACT
    reset_start = x["reset_start"]
    reset_end = x["b_series"] - GATE // 2 - kdb.POLY_ACT
    network_start = x["reset"] + GATE // 2 + kdb.POLY_ACT
    canvas.activ(left, n_low, inverter_end, n_top["wn2"])
    canvas.activ(reset_start, n_low, reset_end, n_top["wn_r"])
    canvas.activ(network_start, n_low, right, n_top["wn1"])
    canvas.activ(left, p_bottom["wp2"], inverter_end, p_top_out)
    canvas.activ(reset_start, p_bottom["wp_r"], reset_end, p_top_out)
    canvas.activ(network_start, p_bottom["wp1"], right, p_top)

    # Draw the gates and B's loop
    low_end = n_low - kdb.POLY_ENDCAP
    for gate in fingers + [x["reset"] - GATE // 2]:
        canvas.gate(gate, low_end, p_top_out + kdb.POLY_ENDCAP)
    for name in ("a_series", "q", "a_shared"):
        canvas.gate(x[name] - GATE // 2, low_end, p_top + kdb.POLY_ENDCAP)
    for name in ("b_series", "b_shared"):
        canvas.gate(x[name] - GATE // 2, low_end, loop[1])
    canvas.poly(x["b_series"] - GATE // 2, loop[0], x["b_shared"] + GATE // 2, loop[1])

    # Join the inverter fingers on t2, where no pin runs left of the q_b pads
    if count > 1:
        canvas.poly(fingers[0], t2 - GATE // 2, fingers[-1] + GATE, t2 + GATE // 2)

    def column(name, low, high):
        return canvas.contact_column(x[name], low, high)

    def vertical(name, low, high):
        canvas.m1(x[name] - HALF, low, x[name] + HALF, high)

    def strap(centre, low, high):
        canvas.m1(centre - HALF, low, centre + HALF, high)

    # Tie the sources to the rails
    # The q_b strap under t1 passes over the VSS column, and the one over t2 under the VDD columns.
    _, high = column("supply", short_low, min(n_top["wn2"], n_top["wn_r"]) - ENCLOSURE)
    vertical("supply", 0, high)
    low, _ = column("supply", max(p_bottom["wp2"] + ENCLOSURE, p_bottom["wp_r"] + ENCLOSURE, p_short_low),
                    p_top_out - ENCLOSURE)
    vertical("supply", low, canvas.height)
    low, _ = column("middle", max(p_bottom["wp1"] + ENCLOSURE, p_short_low), p_top - ENCLOSURE)
    vertical("middle", low, canvas.height)
    for centre in supplies:
        _, high = canvas.contact_column(centre, short_low, n_top["wn2"] - ENCLOSURE)
        strap(centre, 0, high)
        low, _ = canvas.contact_column(centre, p_bottom["wp2"] + ENCLOSURE, p_top_out - ENCLOSURE)
        strap(centre, low, canvas.height)

    # Join reset_n under the NMOS
    for name, top in (("join1", min(n_top["wn_r"], n_top["wn1"])), ("join2", n_top["wn1"])):
        _, high = column(name, short_low, min(top - ENCLOSURE, under_strap))
        vertical(name, reset_strap[0], high)
    canvas.m1(x["join1"] - HALF, reset_strap[0], x["join2"] + HALF, reset_strap[1])

    # Join shared_n under t1 and shared_p over the PMOS
    for name, floor, p_floor_column in (("shared1", tall_low, p_short_low),
                                        ("shared2", short_low, p_bottom["wp1"] + ENCLOSURE)):
        low, _ = column(name, floor, n_top["wn1"] - ENCLOSURE)
        vertical(name, low, low_strap + WIRE // 2)
        _, high = column(name, max(p_bottom["wp1"] + ENCLOSURE, p_floor_column), p_top - ENCLOSURE)
        vertical(name, high, shared_strap[1])
    canvas.hwire(x["shared1"] - HALF, x["shared2"] + HALF, low_strap)
    canvas.m1(x["shared1"] - HALF, shared_strap[0], x["shared2"] + HALF, shared_strap[1])

    # Wire q_b to the inverter gate on both sides of the pin tracks
    # Both contacts sit one Metal1 space and an endcap right of the Q column.
    pad = x["pad"]
    low, _ = column("middle", tall_low, n_top["wn1"] - ENCLOSURE)
    vertical("middle", low, low_strap + WIRE // 2)
    canvas.hwire(pad - HALF - ENDCAP, x["middle"] + HALF, low_strap)
    poly_pad(canvas, pad, low_strap)
    poly_pad(canvas, pad, upper_contact)
    canvas.m1(pad - HALF - ENDCAP, upper_contact - HALF, pad + HALF + ENDCAP, upper_contact + HALF)
    canvas.m1(pad - HALF, upper_contact - HALF, pad + HALF, high_strap + WIRE // 2)
    canvas.hwire(pad - HALF, x["join2"] + HALF, high_strap)
    low, _ = column("join1", max(p_bottom["wp_r"], p_bottom["wp1"]) + ENCLOSURE, p_top - ENCLOSURE)
    vertical("join1", high_strap - WIRE // 2, low)
    low, _ = column("join2", p_bottom["wp1"] + ENCLOSURE, min(p_top - ENCLOSURE, under_shared))
    vertical("join2", high_strap - WIRE // 2, low)

    # Wire Q from its columns to the Q gate on t1
    for centre in outputs:
        low, _ = canvas.contact_column(centre, short_low, n_top["wn2"] - ENCLOSURE)
        _, high = canvas.contact_column(centre, p_bottom["wp2"] + ENCLOSURE, p_top_out - ENCLOSURE)
        strap(centre, low, high)

    # Place the pads along the pin tracks
    # Each pad keeps Gat.b to the gates beside it and, diagonally, to the pads on the other track.
    pads = {"reset": pad + 2 * PAD_HALF + kdb.POLY_SPACE,
            "a_series": x["b_series"] + GATE // 2 + kdb.POLY_SPACE + PAD_HALF}
    pads["q"] = max(x["q"], pads["a_series"] + 2 * PAD_HALF + DIAGONAL)
    pads["a_shared"] = max(x["a_shared"], pads["q"] + 2 * PAD_HALF + DIAGONAL)
    pads["b_shared"] = max(x["b_shared"], pads["a_shared"] + 2 * PAD_HALF + DIAGONAL)
    following = {"reset": "b_series", "a_series": "q", "q": "a_shared", "a_shared": "b_shared"}
    for name, centre in pads.items():
        after = following.get(name)
        if abs(centre - x[name]) + GATE // 2 > PAD_HALF or (
                after and centre + PAD_HALF + kdb.POLY_SPACE > x[after] - GATE // 2):
            raise kdb.LayoutError(f"{canvas.name}: the {name} gate has no room for its pad at x = {centre}")
    for name in ("q", "b_shared"):
        poly_pad(canvas, pads[name], t1)
    for name in ("reset", "a_series", "a_shared"):
        poly_pad(canvas, pads[name], t2)
    reach = HALF + ENDCAP

    # Draw the pins
    spans = {"Q": (outputs[-1] - HALF, pads["q"] + reach, t1),
             "A": (pads["a_series"] - reach, pads["a_shared"] + reach, t2)}
    b_left = spans["Q"][1] + SPACE
    spans["B"] = (b_left, max(pads["b_shared"] + reach, b_left + pin_length), t1)
    r_left = pad + reach + SPACE
    spans["RESET_B"] = (r_left, max(pads["reset"] + reach, r_left + pin_length), t2)
    if spans["RESET_B"][1] + SPACE > spans["A"][0]:
        raise kdb.LayoutError(f"{canvas.name}: the RESET_B pin runs into the A pin")
    for net, (start, end, y) in spans.items():
        canvas.pin(net, start, y - PIN_HEIGHT // 2, end, y + PIN_HEIGHT // 2)
        canvas.label(net, (start + end) / 2, y)
    return canvas
