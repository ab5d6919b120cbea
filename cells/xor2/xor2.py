# XOR2 family

from vumaj.cells import Device
from vumaj.layout import kdb

CELLS = ["XOR2_X1"]
PORTS = ["A", "B", "Y", "VDD", "VSS"]
INPUTS = ["A", "B"]
OUTPUTS = ["Y"]
FUNCTIONS = {"Y": "A ^ B"}
SYMBOLS = ["wn_nor", "wp_nor", "wn_out", "wp_out"]
BACKEND = "kdb"
SITES = 8
COMPOSITE = [("sg13g2_xor2_1", {"A": "A", "B": "B", "X": "Y"})]

# Act.c, diffusion beyond a gate, in nm
SOURCE_DRAIN = 230

# Candidate sizes in um, around the AOI21 of the kit's xor2_1 (0.74 and 1.12 um)
GRID = {
    "wn_nor": [0.54, 0.64],
    "wp_nor": [0.88, 1.00],
    "wn_out": [0.34, 0.54, 0.74, 0.84],
    "wp_out": [0.88, 1.00, 1.12, 1.24],
}


def devices(sizes):
    """A NOR2 into an AOI21: Y = !(A B + !(A + B))."""
    wn_nor, wp_nor = sizes["wn_nor"], sizes["wp_nor"]
    wn_out, wp_out = sizes["wn_out"], sizes["wp_out"]
    return [
        # NOR2 to the internal node nor
        Device("MN1", "n", "VSS", "B", "nor", wn_nor),
        Device("MN2", "n", "nor", "A", "VSS", wn_nor),
        Device("MP1", "p", "nor", "B", "norp", wp_nor),
        Device("MP2", "p", "norp", "A", "VDD", wp_nor),

        # AOI21 to Y
        Device("MN3", "n", "VSS", "B", "stack", wn_out),
        Device("MN4", "n", "stack", "A", "Y", wn_out),
        Device("MN5", "n", "Y", "nor", "VSS", wn_out),
        Device("MP3", "p", "VDD", "B", "pull", wp_out),
        Device("MP4", "p", "pull", "A", "VDD", wp_out),
        Device("MP5", "p", "pull", "nor", "Y", wp_out),
    ]


def strap(canvas, x, low, high, bottom=None, top=None):
    """Contacts on diffusion between low and high (contact edges), the strap stretched to bottom and top."""
    half = kdb.CONT // 2
    first, last = canvas.contact_column(x, low, high)
    bottom = first if bottom is None else min(bottom, first)
    top = last if top is None else max(top, last)
    canvas.m1(x - half, bottom, x + half, top)
    return bottom, top


def layout(canvas, sizes):
    """Gate columns B A B A nor, NMOS in one strip, PMOS broken before the nor column.

    The inputs join their columns on two Metal1 tracks between the NMOS and the PMOS, so no poly
    runs round the diffusion, and the nor node crosses the cell on a track over the PMOS.
    """
    widths = {symbol: round(sizes[symbol] * 1000) for symbol in SYMBOLS}
    canvas.frame()
    bounds = canvas.limits()
    name = canvas.name
    gate = kdb.GATE_L
    contact = kdb.CONT
    half = contact // 2
    space = kdb.M1_SPACE
    enclosure = kdb.CONT_ACT_ENC
    endcap = kdb.M1_ENDCAP
    pin_height = kdb.VIA1_LANDING[1]
    wire = kdb.M1_WIDTH
    for symbol, width in widths.items():
        if width < contact + 2 * enclosure:
            raise kdb.LayoutError(f"{name}: {symbol} = {width} nm is narrower than one contact with its enclosure")

    # Place gate columns and contacts from the left
    # Activ starts 0.22 um in, so the nor riser and the B contact fit left of the second column.
    left = 220
    pitch = kdb.CONT_GATE + contact + kdb.CONT_GATE + gate
    contacts = [left + enclosure + half]
    gates = []
    for index in range(4):
        gates.append(contacts[-1] + half + kdb.CONT_GATE)
        contacts.append(gates[-1] + gate + kdb.CONT_GATE + half)
    p_break = contacts[4] + half + enclosure
    p_restart = p_break + kdb.ACT_SPACE
    pull_contact = p_restart + enclosure + half
    p_gate = pull_contact + half + kdb.CONT_GATE
    y_contact = p_gate + gate + kdb.CONT_GATE + half
    p_right = y_contact + half + enclosure

    # Keep the nor gate at the contacted pitch on the NMOS
    n_gate = gates[3] + pitch
    vss_contact = n_gate + gate + kdb.CONT_GATE + half
    n_right = vss_contact + half + enclosure

    # Check device edges against the bands
    n_low = bounds["n_low"]
    n_top = {"nor": n_low + widths["wn_nor"], "out": n_low + widths["wn_out"]}
    p_high = bounds["p_high"]
    p_low = {"nor": p_high - widths["wp_nor"], "out": p_high - widths["wp_out"]}
    for part in ("nor", "out"):
        if n_top[part] > bounds["n_high"]:
            raise kdb.LayoutError(f"{name}: wn_{part} = {widths['wn_' + part]} nm leaves the NMOS band "
                                  f"(top {n_top[part]} nm, band ends at {bounds['n_high']} nm)")
        if p_low[part] < bounds["p_low"]:
            raise kdb.LayoutError(f"{name}: wp_{part} = {widths['wp_' + part]} nm leaves the PMOS band "
                                  f"(bottom {p_low[part]} nm, band starts at {bounds['p_low']} nm)")

    # Stack tracks from the rails inwards: Y and nor, B, A, nor, pull
    pad_clear = half + kdb.POLY_CONT_ACT
    short_top = n_low + enclosure + contact + endcap
    low_track = (short_top + space, short_top + space + pin_height)
    lowest_b = low_track[1] + space + pin_height // 2
    b_y = max(lowest_b, max(n_top.values()) + pad_clear)
    b_track = (b_y - pin_height // 2, b_y + pin_height // 2)
    a_y = b_y + pin_height + space
    a_track = (a_y - pin_height // 2, a_y + pin_height // 2)

    # Raise the nor track as far as the VDD contact over the pull track allows, away from the A pin
    highest = p_high - enclosure - contact - endcap - space - wire - space
    nor_low = max(a_track[1] + space, highest - wire)
    nor_track = (nor_low, nor_low + wire)
    pull_track = (nor_track[1] + space, nor_track[1] + space + wire)
    vdd_low = pull_track[1] + space + endcap

    # Check the room between the NMOS and the PMOS
    n_symbol = "wn_nor" if n_top["nor"] > n_top["out"] else "wn_out"
    if vdd_low + contact > p_high - enclosure:
        raise kdb.LayoutError(f"{name}: {n_symbol} = {widths[n_symbol]} nm leaves the NMOS band "
                              f"(the tracks above it leave no VDD contact under {p_high} nm)")
    for part, y in (("out", b_y), ("nor", a_y)):
        need = y + pad_clear
        if p_low[part] >= need:
            continue
        p_symbol = f"wp_{part}"
        shown = f"{p_symbol} = {widths[p_symbol]} nm leaves"
        if b_y > lowest_b:
            shown = f"{n_symbol} = {widths[n_symbol]} nm and {p_symbol} = {widths[p_symbol]} nm leave"
        raise kdb.LayoutError(f"{name}: {shown} no room for the gate contacts between the NMOS band and "
                              f"the PMOS band (PMOS bottom {p_low[part]} nm, the contacts need {need} nm)")

    # Draw diffusion, stepped in the shared contact where the NOR2 and AOI21 widths differ
    # The step keeps Act.c to the gate of the wider device and Gat.d to the other.
    out_step = gates[2] - SOURCE_DRAIN
    nor_step = gates[1] + gate + SOURCE_DRAIN
    n_step = out_step if n_top["out"] > n_top["nor"] else nor_step
    p_step = out_step if p_low["out"] < p_low["nor"] else nor_step
    canvas.activ(left, n_low, n_step, n_top["nor"])
    canvas.activ(n_step, n_low, n_right, n_top["out"])
    canvas.activ(left, p_low["nor"], p_step, p_high)
    canvas.activ(p_step, p_low["out"], p_break, p_high)
    canvas.activ(p_restart, p_low["out"], p_right, p_high)

    # Draw gates B A B A through both strips
    low_end = n_low - kdb.POLY_ENDCAP
    high_end = p_high + kdb.POLY_ENDCAP
    for column in gates:
        canvas.gate(column, low_end, high_end)

    # Jog the nor gate at the B track to its PMOS column
    jog = (b_y - gate // 2, b_y + gate // 2)
    canvas.gate(n_gate, low_end, jog[1])
    canvas.poly(n_gate, jog[0], p_gate + gate, jog[1])
    canvas.gate(p_gate, jog[0], high_end)

    # Contact the NMOS under the low track and the B pin
    n_shared = min(n_top.values())
    vss_high = short_top - endcap
    ceiling = b_track[0] - space - endcap
    pad_floor = b_y - half - space - endcap
    strap(canvas, contacts[0], n_low + enclosure, vss_high, bottom=0)
    strap(canvas, contacts[1], n_low + enclosure, min(n_top["nor"] - enclosure, ceiling), top=low_track[0] + wire)
    strap(canvas, contacts[2], n_low + enclosure, min(n_shared - enclosure, ceiling), bottom=0)
    strap(canvas, contacts[4], n_low + enclosure, min(n_top["out"] - enclosure, pad_floor), top=low_track[1])
    strap(canvas, vss_contact, n_low + enclosure, vss_high, bottom=0)

    # Contact the PMOS above the nor and pull tracks
    top = canvas.height
    above_nor = nor_track[1] + space + endcap
    p_shared = max(p_low.values())
    pull_low = max(p_low["out"] + enclosure, above_nor)
    nor_drain, _ = strap(canvas, contacts[0], p_low["nor"] + enclosure, p_high - enclosure, bottom=nor_track[0])
    strap(canvas, contacts[2], max(p_shared + enclosure, above_nor), p_high - enclosure, top=top)
    strap(canvas, contacts[3], pull_low, p_high - enclosure, bottom=pull_track[0])
    strap(canvas, contacts[4], max(p_low["out"] + enclosure, vdd_low), p_high - enclosure, top=top)
    strap(canvas, pull_contact, pull_low, p_high - enclosure, bottom=pull_track[0])
    strap(canvas, y_contact, p_low["out"] + enclosure, p_high - enclosure, bottom=low_track[0])

    # Route node pull past the VDD contact between the strips
    canvas.m1(contacts[3] - half, pull_track[0], pull_contact + half, pull_track[1])

    # Route node nor along the low track, up the left edge and over to its gate contact
    # The riser keeps M1.b to its own mirror image and to kit Metal1 beside the cell.
    kit_metal = round(canvas.template["kit_side_clearance"]["Metal1"]["distance"] * 1000)
    riser = max(space // 2, space - kit_metal)
    nor_x = n_gate + gate // 2
    canvas.m1(riser, low_track[0], contacts[1] + half, low_track[0] + wire)
    canvas.m1(riser, low_track[0], riser + wire, nor_track[1])
    canvas.m1(riser, nor_track[0], nor_x + half, nor_track[1])
    canvas.m1(riser, nor_drain, contacts[0] + half, nor_track[1])
    canvas.m1(nor_x - half, b_y - half, nor_x + half, nor_track[1])
    canvas.poly_contact(nor_x, b_y)

    # Route output Y along the low track to the PMOS drain
    canvas.pin("Y", contacts[4] - half, low_track[0], y_contact + half, low_track[1])
    canvas.label("Y", (contacts[4] + y_contact) / 2, sum(low_track) / 2)

    # Route input B on the lower track, clear of the riser
    b_left = riser + wire + space
    b_first = b_left + half + endcap
    b_second = gates[2] + gate // 2
    canvas.poly_contact(b_first, b_y)
    canvas.poly_contact(b_second, b_y)
    b_right = b_second + half + endcap
    canvas.pin("B", b_left, b_track[0], b_right, b_track[1])
    canvas.label("B", (b_left + b_right) / 2, b_y)

    # Route input A on the upper track, down to its AOI21 gate beside the B contact
    # The first A contact keeps Cnt.e to a wider AOI21 PMOS reaching left of its gate.
    a_first = min(gates[1] + gate // 2, out_step - half - kdb.POLY_CONT_ACT)
    a_second = gates[3] + gate // 2
    canvas.poly_contact(a_first, a_y)
    canvas.poly_contact(a_second, b_y)
    canvas.m1(a_second - half, b_y - half, a_second + half, a_track[1])
    a_left = a_first - half - endcap
    a_right = a_second + half
    canvas.pin("A", a_left, a_track[0], a_right, a_track[1])
    canvas.label("A", (a_left + a_right) / 2, a_y)
    return canvas
