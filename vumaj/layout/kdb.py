# klayout.db layout back end

from pathlib import Path

import klayout.db as db

from vumaj import cells

# Kit rule values in nm, named as in the kit's design rule deck
ACT_SPACE = 210          # Act.b
GATE_L = 130             # Gat.a
POLY_SPACE = 180         # Gat.b
POLY_ACT = 70            # Gat.d
POLY_ENDCAP = 180        # Gat.c
CONT = 160               # Cnt.a
CONT_SPACE = 180         # Cnt.b
CONT_ACT_ENC = 70        # Cnt.c
CONT_POLY_ENC = 70       # Cnt.d
POLY_CONT_ACT = 140      # Cnt.e
CONT_GATE = 110          # Cnt.f
M1_WIDTH = 160           # M1.a
M1_SPACE = 180           # M1.b
M1_ENDCAP = 50           # M1.c1
VIA1_LANDING = (290, 210)  # Metal1 of the technology LEF's Via1_XX
GRID = 5
FINGER_LEAST = 150       # Act.a, and the least finger width of the kit's device models

# Least distance of signal pin metal from the cell sides
# The router may put a Via1 on any point of a pin shape, so its Metal1 landing can reach half its
# length beyond the shape, up to the cell side. Kept this far in, the landing keeps half of M1.b
# from the side, and so M1.b from anything a neighbour draws.
PIN_SIDE = M1_SPACE // 2 + VIA1_LANDING[0] // 2


class LayoutError(Exception):
    pass


class FingerError(LayoutError):
    """A finger count or a finger that cannot be drawn."""


def finger_width(name, sizes, width_symbol, count_symbol):
    """Width in nm of each finger of a device; the width symbol gives one finger, the device has count of them."""
    count = sizes[count_symbol]
    problem = cells.finger_problem(count)
    if problem:
        raise FingerError(f"{name}: finger count {count_symbol} = {count!r} {problem}")
    width = sizes[width_symbol]
    finger = round(width * 1000)
    # A width that cannot be drawn fails the one candidate, so it is no FingerError
    if finger < FINGER_LEAST:
        raise LayoutError(f"{name}: fingers of {width_symbol} = {width} um are under {FINGER_LEAST / 1000} um")
    if finger % GRID or abs(finger - width * 1000) > 1e-6:
        raise LayoutError(f"{name}: fingers of {width_symbol} = {width} um are off the {GRID} nm grid")
    return finger


def finger_columns(first, count, space=CONT_GATE):
    """Gate left edges and diffusion contact centres of a device of count fingers, the first contact at first.

    Sources and drains alternate along the list of contacts, which is one longer than the list of gates.
    """
    contacts = [first]
    gates = []
    for _ in range(count):
        gate = contacts[-1] + CONT // 2 + space
        gates.append(gate)
        contacts.append(gate + GATE_L + space + CONT // 2)
    return gates, contacts


def check_room(name, symbol, value, needed, room):
    """Refuse a finger count whose devices need more row than the cell has."""
    if needed > room:
        raise FingerError(f"{name}: {symbol} = {value} needs {needed} nm of row, the cell leaves {room} nm")


# Template figures that the canvas reads
TEMPLATE_FIGURES = [
    ("site", "width"), ("site", "height"), ("rails", "VSS", "width"),
    ("tracks", "Metal2", "x_pitch"),
    ("NWell", "side_lower"), ("NWell", "side_upper"), ("NWell", "kit_overhang", "left", "least"),
    ("pSD", "tap_strip", "lower"), ("pSD", "tap_strip", "upper"),
    ("pSD", "tap_strip", "overhang", "left", "least"),
    ("pSD", "pmos_implant", "lower"), ("pSD", "pmos_implant", "upper"),
    ("pSD", "pmos_implant", "overhang", "left", "least"),
    ("well_ties", "VSS", "lower"), ("well_ties", "VSS", "upper"),
    ("well_ties", "VDD", "lower"), ("well_ties", "VDD", "upper"),
]
TEMPLATE_LAYERS = ["Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text", "pSD", "NWell", "prBoundary"]


def check_template(template, path):
    """Stop on a template that lacks a figure or a layer that the canvas needs."""
    for keys in TEMPLATE_FIGURES:
        value = template
        for key in keys:
            value = value.get(key) if isinstance(value, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LayoutError(f"{path}: template figure {'.'.join(keys)} is missing or not a number")
    layers = template.get("layers")
    for layer in TEMPLATE_LAYERS:
        pair = layers.get(layer) if isinstance(layers, dict) else None
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(number, int) for number in pair)):
            raise LayoutError(f"{path}: template layer {layer} is missing or not a layer/datatype pair")


def snap(value):
    return int(round(value / GRID)) * GRID


class Canvas:
    """One row cell drawn on the measured template, in nm."""

    def __init__(self, template, name, sites):
        self.template = template
        self.name = name
        site = template["site"]
        self.pitch = round(site["width"] * 1000)
        self.height = round(site["height"] * 1000)
        self.sites = sites
        self.width = sites * self.pitch
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {}
        for key, (number, datatype) in template["layers"].items():
            self.layers[key] = self.layout.layer(number, datatype)
        self.pins = {}

    # Shapes
    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        if left == right or bottom == top:
            raise LayoutError(f"{self.name}: empty {layer} box at {x1},{y1}")
        self.cell.shapes(self.layers[layer]).insert(db.Box(left, bottom, right, top))

    def m1(self, x1, y1, x2, y2):
        self.box("Metal1", x1, y1, x2, y2)

    def hwire(self, x1, x2, y, width=M1_WIDTH):
        """Metal1 wire along the row, centred on y."""
        self.m1(x1, y - width / 2, x2, y + width / 2)

    def vwire(self, x, y1, y2, width=M1_WIDTH):
        """Metal1 wire across the row, centred on x."""
        self.m1(x - width / 2, y1, x + width / 2, y2)

    def contact(self, x, y):
        half = CONT // 2
        self.box("Cont", x - half, y - half, x + half, y + half)

    def contact_column(self, x, y1, y2):
        """Contacts on diffusion centred on x, filling y1..y2 (contact edges), with their Metal1 strap."""
        span = y2 - y1
        count = (span + CONT_SPACE) // (CONT + CONT_SPACE)
        if count < 1:
            raise LayoutError(f"{self.name}: no room for a contact at x={x} between y={y1} and y={y2}")
        used = count * CONT + (count - 1) * CONT_SPACE
        first = snap(y1 + (span - used) / 2 + CONT / 2)
        centres = [first + index * (CONT + CONT_SPACE) for index in range(count)]
        for y in centres:
            self.contact(x, y)
        low = centres[0] - CONT // 2 - M1_ENDCAP
        high = centres[-1] + CONT // 2 + M1_ENDCAP
        self.m1(x - CONT // 2, low, x + CONT // 2, high)
        return low, high

    def poly_contact(self, x, y):
        """Contact on GatPoly at (x, y) with its poly pad and a Metal1 pad."""
        half = CONT // 2
        enclosure = half + CONT_POLY_ENC
        self.box("GatPoly", x - enclosure, y - enclosure, x + enclosure, y + enclosure)
        self.contact(x, y)
        self.m1(x - half - M1_ENDCAP, y - half, x + half + M1_ENDCAP, y + half)

    def gate(self, x, y1, y2):
        """A gate column whose left edge is x."""
        self.box("GatPoly", x, y1, x + GATE_L, y2)

    def poly(self, x1, y1, x2, y2):
        self.box("GatPoly", x1, y1, x2, y2)

    def activ(self, x1, y1, x2, y2):
        self.box("Activ", x1, y1, x2, y2)

    def pin(self, net, x1, y1, x2, y2, check_landing=True):
        """A Metal1 pin shape with its label."""
        length = abs(x2 - x1)
        height = abs(y2 - y1)
        landing_x, landing_y = VIA1_LANDING
        reach = self.template["tracks"]["Metal2"]["x_pitch"] * 1000
        if check_landing and (length < reach + landing_x or height < landing_y):
            raise LayoutError(
                f"{self.name}: pin {net} is {length} x {height} nm, it needs "
                f"{reach + landing_x:.0f} x {landing_y} nm to reach a Metal2 track wherever it is placed")
        self.m1(x1, y1, x2, y2)
        self.box("Metal1.pin", x1, y1, x2, y2)
        self.pins.setdefault(net, []).append((x1, y1, x2, y2))

    def label(self, net, x, y):
        text = db.Text(net, db.Trans(db.Point(snap(x), snap(y))))
        self.cell.shapes(self.layers["Metal1.text"]).insert(text)

    # Row frame
    def frame(self):
        """Rails, well ties, wells, implants and the boundary of the template."""
        template = self.template
        width = self.width
        rail_half = round(template["rails"]["VSS"]["width"] * 500)
        for net, y in (("VSS", 0), ("VDD", self.height)):
            self.pin(net, 0, y - rail_half, width, y + rail_half, check_landing=False)
            self.label(net, width / 2, y)

        # Ties along each rail
        for tie in template["well_ties"].values():
            low = round(tie["lower"] * 1000)
            high = round(tie["upper"] * 1000)
            self.activ(0, low, width, high)
            centre = (low + high) // 2
            for index in range(self.sites):
                self.contact(index * self.pitch + self.pitch // 2, centre)

        # Wells and implants
        nwell = template["NWell"]
        overhang = round(nwell["kit_overhang"]["left"]["least"] * 1000)
        self.box("NWell", -overhang, round(nwell["side_lower"] * 1000), width + overhang,
                 round(nwell["side_upper"] * 1000))
        for key in ("tap_strip", "pmos_implant"):
            implant = template["pSD"][key]
            overhang = round(implant["overhang"]["left"]["least"] * 1000)
            self.box("pSD", -overhang, round(implant["lower"] * 1000), width + overhang,
                     round(implant["upper"] * 1000))
        self.box("prBoundary", 0, 0, width, self.height)

    def limits(self):
        """Where devices may sit: the NMOS and PMOS Activ bands that the wells and implants allow."""
        template = self.template
        psd_tap_top = round(template["pSD"]["tap_strip"]["upper"] * 1000)
        psd_low = round(template["pSD"]["pmos_implant"]["lower"] * 1000)
        psd_high = round(template["pSD"]["pmos_implant"]["upper"] * 1000)
        nwell_low = round(template["NWell"]["side_lower"] * 1000)
        return {
            # pSD.j and NW.d bound the NMOS, pSD.i and NW.c the PMOS
            "n_low": psd_tap_top + 300,
            "n_high": min(psd_low - 300, nwell_low - 310),
            "p_low": max(psd_low + 300, nwell_low + 310),
            "p_high": psd_high - 300,
            "tie_low_top": round(template["well_ties"]["VSS"]["upper"] * 1000),
            "tie_high_bottom": round(template["well_ties"]["VDD"]["lower"] * 1000),
        }

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(".tmp.gds")

        # Write no time stamps, so the same cell gives the same bytes
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(temporary), options)
        temporary.replace(path)
        return path
