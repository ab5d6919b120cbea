# XOR2 family

import math

from vumaj import cells
from vumaj.cells import Device
from vumaj.layout import kdb

CELLS = ["XOR2_X1"]
PORTS = ["A", "B", "Y", "VDD", "VSS"]
INPUTS = ["A", "B"]
OUTPUTS = ["Y"]
FUNCTIONS = {"Y": "A ^ B"}
SYMBOLS = ["wn_nor", "wp_nor", "wn_out", "wp_out", "nf_out"]
WIDTHS = SYMBOLS[:4]
BACKEND = "kdb"
SITES = 8
SITE_BUDGET = 12
COMPOSITE = [("sg13g2_xor2_1", {"A": "A", "B": "B", "X": "Y"})]

# Act.c, diffusion beyond a gate, in nm
SOURCE_DRAIN = 230

# M1.e space of long runs beside the rails, in nm
RAIL_SPACE = 220

# Site width, and Activ clearance from the sides, in nm
# Activ starts 0.22 um in on the left, so the nor riser and the B contact fit left of the second column.
SITE = 480
LEFT = 220
RIGHT = 110

# Candidate sizes in um, around the AOI21 of the kit's xor2_1 (0.74 and 1.12 um), 2 x 1 x 3 x 4 x 2 = 48 points
# wn_out starts at 0.54 um, the least that takes a Y contact over the stack strap at two fingers, and
# wp_nor keeps one value, so that the finger count fits in 64 points.
GRID = {
    "wn_nor": [0.54, 0.64],
    "wp_nor": [1.00],
    "wn_out": [0.54, 0.74, 0.84],
    "wp_out": [0.88, 1.00, 1.12, 1.24],
    "nf_out": [1, 2],
}


def devices(sizes):
    """A NOR2 into an AOI21: Y = !(A B + !(A + B))."""
    wn_nor, wp_nor = sizes["wn_nor"], sizes["wp_nor"]
    count = sizes["nf_out"]
    wn_out, wp_out = sizes["wn_out"] * count, sizes["wp_out"] * count
    return [
        # NOR2 to the internal node nor
        Device("MN1", "n", "VSS", "B", "nor", wn_nor),
        Device("MN2", "n", "nor", "A", "VSS", wn_nor),
        Device("MP1", "p", "nor", "B", "norp", wp_nor),
        Device("MP2", "p", "norp", "A", "VDD", wp_nor),

        # AOI21 to Y
        Device("MN3", "n", "VSS", "B", "stack", wn_out, count),
        Device("MN4", "n", "stack", "A", "Y", wn_out, count),
        Device("MN5", "n", "Y", "nor", "VSS", wn_out, count),
        Device("MP3", "p", "VDD", "B", "pull", wp_out, count),
        Device("MP4", "p", "pull", "A", "VDD", wp_out, count),
        Device("MP5", "p", "pull", "nor", "Y", wp_out, count),
    ]


def columns(count):
    """Gate left edges and contact centres of B A, then of the AOI21's B and A fingers, on both strips.

    The NMOS then runs on into the nor fingers, and the PMOS breaks before its nor fingers.
    """
    half = kdb.CONT // 2
    gates, contacts = kdb.finger_columns(LEFT + kdb.CONT_ACT_ENC + half, 2 + 2 * count)
    n_gates, n_contacts = kdb.finger_columns(contacts[-1], count)
    restart = contacts[-1] + 2 * (half + kdb.CONT_ACT_ENC) + kdb.ACT_SPACE
    p_gates, p_contacts = kdb.finger_columns(restart, count)
    return gates, contacts, (n_gates, n_contacts), (p_gates, p_contacts)


def row_length(count):
    """Row in nm that the cell needs for count AOI21 fingers."""
    p_contacts = columns(count)[3][1]
    return p_contacts[-1] + kdb.CONT // 2 + kdb.CONT_ACT_ENC + RIGHT


def sites(sizes):
    """Sites that the row needs for the AOI21's fingers, whether or not they fit the budget."""
    count = sizes["nf_out"]
    problem = cells.finger_problem(count)
    if problem:
        raise kdb.FingerError(f"{CELLS[0]}: finger count nf_out = {count!r} {problem}")
    return max(SITES, math.ceil(row_length(count) / SITE))


def strap(canvas, x, low, high, bottom=None, top=None):
    """Contacts on diffusion between low and high (contact edges), the strap stretched to bottom and top."""
    half = kdb.CONT // 2
    first, last = canvas.contact_column(x, low, high)
    bottom = first if bottom is None else min(bottom, first)
    top = last if top is None else max(top, last)
    canvas.m1(x - half, bottom, x + half, top)
    return bottom, top


def sized(canvas, sizes):
    """Widths in nm, the AOI21 widths per finger, each at least one contact wide."""
    widths = {symbol: round(sizes[symbol] * 1000) for symbol in ("wn_nor", "wp_nor")}
    for symbol in ("wn_out", "wp_out"):
        widths[symbol] = kdb.finger_width(canvas.name, sizes, symbol, "nf_out")
    for symbol, width in widths.items():
        if width < kdb.CONT + 2 * kdb.CONT_ACT_ENC:
            raise kdb.LayoutError(f"{canvas.name}: {symbol} = {width} nm is narrower than one contact with its enclosure")
    return widths


def check_bands(canvas, widths, bounds):
    """Top of each NMOS and bottom of each PMOS, refused outside the bands."""
    n_low = bounds["n_low"]
    n_top = {"nor": n_low + widths["wn_nor"], "out": n_low + widths["wn_out"]}
    p_high = bounds["p_high"]
    p_low = {"nor": p_high - widths["wp_nor"], "out": p_high - widths["wp_out"]}
    for part in ("nor", "out"):
        if n_top[part] > bounds["n_high"]:
            raise kdb.LayoutError(f"{canvas.name}: wn_{part} = {widths['wn_' + part]} nm leaves the NMOS band "
                                  f"(top {n_top[part]} nm, band ends at {bounds['n_high']} nm)")
        if p_low[part] < bounds["p_low"]:
            raise kdb.LayoutError(f"{canvas.name}: wp_{part} = {widths['wp_' + part]} nm leaves the PMOS band "
                                  f"(bottom {p_low[part]} nm, band starts at {bounds['p_low']} nm)")
    return n_top, p_low


def diffusion(canvas, gates, left, nmos, pmos):
    """NMOS and PMOS strips, each stepped at the shared contact of the NOR2 and the AOI21."""
    n_low, n_top, n_right = nmos
    p_low, p_high, p_break, p_restart, p_right = pmos
    out_step = gates[2] - SOURCE_DRAIN
    nor_step = gates[1] + kdb.GATE_L + SOURCE_DRAIN
    n_step = out_step if n_top["out"] > n_top["nor"] else nor_step
    p_step = out_step if p_low["out"] < p_low["nor"] else nor_step
    canvas.activ(left, n_low, n_step, n_top["nor"])
    canvas.activ(n_step, n_low, n_right, n_top["out"])
    canvas.activ(left, p_low["nor"], p_step, p_high)
    canvas.activ(p_step, p_low["out"], p_break, p_high)
    canvas.activ(p_restart, p_low["out"], p_right, p_high)


def layout(canvas, sizes):
    """One AOI21 finger in the compact drawing, more in the fingered one."""
    count = sizes["nf_out"]
    kdb.check_room(canvas.name, "nf_out", count, row_length(count), SITE_BUDGET * SITE)
    if count == 1:
        return compact(canvas, sizes)
    return fingered(canvas, sizes)


def compact(canvas, sizes):
    """Gate columns B A B A nor, NMOS in one strip, PMOS broken before the nor column.

    The inputs join their columns on two Metal1 tracks between the NMOS and the PMOS, so no poly
    runs round the diffusion, and the nor node crosses the cell on a track over the PMOS.
    """
    widths = sized(canvas, sizes)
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

    # Place gate columns and contacts from the left
    left = LEFT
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
    p_high = bounds["p_high"]
    n_top, p_low = check_bands(canvas, widths, bounds)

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
    diffusion(canvas, gates, left, (n_low, n_top, n_right), (p_low, p_high, p_break, p_restart, p_right))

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
    a_first = min(gates[1] + gate // 2, gates[2] - SOURCE_DRAIN - half - kdb.POLY_CONT_ACT)
    a_second = gates[3] + gate // 2
    canvas.poly_contact(a_first, a_y)
    canvas.poly_contact(a_second, b_y)
    canvas.m1(a_second - half, b_y - half, a_second + half, a_track[1])
    a_left = a_first - half - endcap
    a_right = a_second + half
    canvas.pin("A", a_left, a_track[0], a_right, a_track[1])
    canvas.label("A", (a_left + a_right) / 2, a_y)
    return canvas


def fingered(canvas, sizes):
    """Gate columns B A, then B A A B and so on, then the nor fingers, which share one poly bar.

    The NMOS runs from the NOR2 through the AOI21 in one strip, and the PMOS breaks before the nor
    fingers. Between the strips, B is wired below the row of gate contacts and A above it, so the
    two inputs can take turns along the row. The stack nodes are joined under the NMOS.
    """
    count = sizes["nf_out"]
    widths = sized(canvas, sizes)
    canvas.frame()
    bounds = canvas.limits()
    name = canvas.name
    gate = kdb.GATE_L
    contact = kdb.CONT
    half = contact // 2
    space = kdb.M1_SPACE
    enclosure = kdb.CONT_ACT_ENC
    endcap = kdb.M1_ENDCAP
    wire = kdb.M1_WIDTH
    pin_height = kdb.VIA1_LANDING[1]
    pad_clear = half + kdb.POLY_CONT_ACT
    n_low = bounds["n_low"]
    p_high = bounds["p_high"]
    n_top, p_low = check_bands(canvas, widths, bounds)

    # Place the columns
    gates, contacts, (n_gates, n_contacts), (p_gates, p_contacts) = columns(count)
    inputs = ["B", "A"] + ["B" if (index % 2 == 0) == (index // 2 % 2 == 0) else "A" for index in range(2 * count)]
    p_break = contacts[-1] + half + enclosure
    p_restart = p_break + kdb.ACT_SPACE
    n_right = n_contacts[-1] + half + enclosure
    p_right = p_contacts[-1] + half + enclosure
    centres = [column + gate // 2 for column in gates]

    # Name the nets of the AOI21 contacts, from the shared VSS and VDD contact on
    n_nets = ["stack" if index % 2 else ("VSS", "Y")[index // 2 % 2] for index in range(2 * count + 1)]
    n_nets += [("VSS", "Y")[(index + count) % 2] for index in range(1, count + 1)]
    n_xs = contacts[2:] + n_contacts[1:]
    p_nets = ["pull" if index % 2 else "VDD" for index in range(2 * count + 1)]
    p_outputs = ["Y" if index % 2 else "pull" for index in range(count + 1)]

    # Stack the rows from the rails inwards
    # Stack strap, Y and nor, B, gate contacts, A, nor, pull, VDD contacts; pull crosses the nor
    # fingers' Y drains at the top of the PMOS.
    rail = round(canvas.template["rails"]["VSS"]["width"] * 500)
    stack_row = (rail + RAIL_SPACE, rail + RAIL_SPACE + wire)
    short_top = n_low + enclosure + contact + endcap
    low_row = (short_top + space, short_top + space + wire)
    b_row = (low_row[1] + space, low_row[1] + space + wire)
    contact_y = b_row[1] + space + half
    a_row = (contact_y + half + space, contact_y + half + space + wire)
    nor_row = (a_row[1] + space, a_row[1] + space + wire)
    pull_row = (nor_row[1] + space, nor_row[1] + space + wire)
    vdd_low = pull_row[1] + space + endcap
    top_row = (canvas.height - rail - RAIL_SPACE - wire, canvas.height - rail - RAIL_SPACE)
    above_nor = nor_row[1] + space + endcap
    raised = stack_row[1] + space + half

    # Check the rows against the devices
    n_symbol = "wn_nor" if n_top["nor"] > n_top["out"] else "wn_out"
    p_symbol = "wp_nor" if p_low["nor"] < p_low["out"] else "wp_out"
    if contact_y - pad_clear < max(n_top.values()):
        raise kdb.LayoutError(f"{name}: {n_symbol} = {widths[n_symbol]} nm leaves no room for the gate contacts "
                              f"over the NMOS at {count} fingers")
    if contact_y + pad_clear > min(p_low.values()) or vdd_low + contact > p_high - enclosure:
        raise kdb.LayoutError(f"{name}: {p_symbol} = {widths[p_symbol]} nm leaves no room for the gate contacts "
                              f"under the PMOS at {count} fingers")
    if n_top["out"] - enclosure < raised + half:
        raise kdb.LayoutError(f"{name}: wn_out = {widths['wn_out']} nm leaves no room for the Y contacts "
                              f"over the stack strap at {count} fingers")
    stacks = [x for x, net in zip(n_xs, n_nets) if net == "stack"]
    if any(stacks[0] < x < stacks[-1] for x, net in zip(n_xs, n_nets) if net == "VSS"):
        raise kdb.LayoutError(f"{name}: nf_out = {count} puts a VSS contact under the stack strap")

    # Draw diffusion, stepped where the NOR2 and AOI21 widths differ
    diffusion(canvas, gates, LEFT, (n_low, n_top, n_right), (p_low, p_high, p_break, p_restart, p_right))

    # Draw the input gates through both strips and the nor fingers onto their bar
    low_end = n_low - kdb.POLY_ENDCAP
    high_end = p_high + kdb.POLY_ENDCAP
    bar = (contact_y - gate // 2, contact_y + gate // 2)
    for column in gates:
        canvas.gate(column, low_end, high_end)
    for column in n_gates:
        canvas.gate(column, low_end, bar[1])
    for column in p_gates:
        canvas.gate(column, bar[0], high_end)
    canvas.poly(n_gates[0], bar[0], p_gates[-1] + gate, bar[1])

    # Contact the NOR2 NMOS
    b_pin_low = b_row[1] - pin_height
    strap(canvas, contacts[0], n_low + enclosure, short_top - endcap, bottom=0)
    strap(canvas, contacts[1], n_low + enclosure, min(n_top["nor"] - enclosure, b_row[0] - space - endcap),
          top=low_row[1])

    # Contact the AOI21 NMOS: VSS to the rail, Y up to the low row, the stack nodes on their strap
    for x, net in zip(n_xs, n_nets):
        if net == "VSS":
            ceiling = b_pin_low - space - endcap if x < contacts[4] else short_top - endcap
            strap(canvas, x, n_low + enclosure, min(n_top["out"] - enclosure, ceiling), bottom=0)
        elif net == "stack":
            strap(canvas, x, n_low + enclosure, short_top - endcap)
        elif x < n_contacts[0]:
            # The contact over the stack strap takes its Metal1 end caps along the row, to fit wn_out of 0.54 um.
            canvas.contact(x, raised)
            canvas.m1(x - half - endcap, raised - half, x + half + endcap, raised + half)
            canvas.m1(x - half, raised - half, x + half, low_row[1])
        else:
            strap(canvas, x, n_low + enclosure, n_top["out"] - enclosure, top=low_row[1])
    canvas.m1(stacks[0] - half, stack_row[0], stacks[-1] + half, stack_row[1])

    # Contact the PMOS: nor and VDD of the NOR2, VDD and pull of the AOI21
    p_shared = max(p_low.values())
    pull_low = max(p_low["out"] + enclosure, above_nor)
    nor_drain, _ = strap(canvas, contacts[0], p_low["nor"] + enclosure, p_high - enclosure, bottom=nor_row[0])
    strap(canvas, contacts[2], max(p_shared + enclosure, above_nor), p_high - enclosure, top=canvas.height)
    for x, net in zip(contacts[3:], p_nets[1:]):
        if net == "VDD":
            strap(canvas, x, max(p_low["out"] + enclosure, vdd_low), p_high - enclosure, top=canvas.height)
        else:
            strap(canvas, x, pull_low, p_high - enclosure, bottom=pull_row[0])

    # Contact the nor fingers' PMOS: pull up to the top row, Y down to the low row
    y_xs = [x for x, net in zip(n_xs, n_nets) if net == "Y"]
    pulls = []
    for x, net in zip(p_contacts, p_outputs):
        if net == "pull":
            strap(canvas, x, pull_low, p_high - enclosure, bottom=pull_row[0] if not pulls else None, top=top_row[1])
            pulls.append(x)
        else:
            strap(canvas, x, p_low["out"] + enclosure, top_row[0] - space - endcap, bottom=low_row[0])
            y_xs.append(x)

    # Route node pull under the VDD contacts and over the nor fingers' Y drains
    canvas.m1(contacts[3] - half, pull_row[0], pulls[0] + half, pull_row[1])
    canvas.m1(pulls[0] - half, top_row[0], pulls[-1] + half, top_row[1])

    # Route node nor along the low row, up the left edge and over to the bar
    # The riser keeps M1.b to its own mirror image and to kit Metal1 beside the cell.
    kit_metal = round(canvas.template["kit_side_clearance"]["Metal1"]["distance"] * 1000)
    riser = max(space // 2, space - kit_metal)
    nor_x = n_gates[0] + gate // 2
    canvas.m1(riser, low_row[0], contacts[1] + half, low_row[1])
    canvas.m1(riser, low_row[0], riser + wire, nor_row[1])
    canvas.m1(riser, nor_row[0], nor_x + half, nor_row[1])
    canvas.m1(riser, nor_drain, contacts[0] + half, nor_row[1])
    canvas.poly_contact(nor_x, contact_y)
    canvas.m1(nor_x - half, contact_y - half, nor_x + half, nor_row[1])

    # Contact every input gate, B down to its row and A up to its row
    for centre, net in zip(centres, inputs):
        canvas.poly_contact(centre, contact_y)
        if net == "B":
            canvas.m1(centre - half, b_row[0], centre + half, contact_y)
        else:
            canvas.m1(centre - half, contact_y, centre + half, a_row[1])
    pad = half + endcap
    b_centres = [centre for centre, net in zip(centres, inputs) if net == "B"]
    a_centres = [centre for centre, net in zip(centres, inputs) if net == "A"]
    canvas.m1(b_centres[0] - pad, b_row[0], b_centres[-1] + pad, b_row[1])
    canvas.m1(a_centres[0] - pad, a_row[0], a_centres[-1] + pad, a_row[1])

    # Route output Y along the low row to the PMOS drains
    canvas.m1(contacts[4] - half, low_row[0], max(y_xs) + half, low_row[1])

    # Widen each signal row to a pin where nothing of another net lies within M1.b
    # B widens downwards between the nor drain and the first Y contact, and Y upwards right of the B
    # row. A fills down to its gate contacts between the first two AOI21 B pads, to leave no notch.
    b_pin = (contacts[1] + half + space, b_pin_low, contacts[4] - half - space, b_row[1])
    a_pin = (b_centres[1] + pad + space, contact_y - half, b_centres[2] - pad - space, a_row[1])
    y_pin = (b_centres[-1] + pad + space, low_row[0], max(y_xs) + half, low_row[0] + pin_height)
    for net, (x1, y1, x2, y2) in (("B", b_pin), ("A", a_pin), ("Y", y_pin)):
        canvas.pin(net, x1, y1, x2, y2)
        canvas.label(net, (x1 + x2) / 2, (y1 + y2) / 2)
    return canvas
