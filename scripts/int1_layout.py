# ==========================================================================
# int1_layout.py  First integrator layout, mirrored about one axis
# ==========================================================================

import math
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.environ.get("INT1_NETLIST", os.path.join(ROOT, "spice", "int1.sp"))
GDS = os.environ.get("INT1_GDS", os.path.join(ROOT, "build", "int1.gds"))

# --------------------------------------------------------------------------
# Rules and pitches (um)
# --------------------------------------------------------------------------
GRID       = 0.005
PAD        = 0.29     # via pad, 0.05 around a 0.19 via
VIA        = 0.19
WIRE       = 0.20
TRACK      = 1.20     # channel and bus pitch
GAP        = 1.20     # between neighbours in a row
CHANNEL    = 1.00     # device edge to first track
ROW_GAP    = 2.00     # between rows
AXIS_GAP   = 1.00     # axis to the first bus
BUS_EDGE   = 3.00     # last bus to the devices
MAX_WIDTH  = 30.0     # widest MOS part, keeps latch-up taps within 20 um
MAX_RES    = 40.5     # longest rppd segment
RES_GAP    = 1.40
TAP_W      = 1.00
CAP_TAB    = 1.64     # top-plate tab, TopMetal1 minimum width

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
        ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}
PORTS = "inp inn dp dn sp sn gp gn outp outn cmo cmg ib vcm rst_n vdd vss".split()

# Nets that trade places in the mirror image; all others map to themselves
MIRROR = {"inp": "inn", "dn": "dp", "sp": "sn", "gp": "gn", "x1p": "x1n", "outp": "outn",
          "s4p": "s4n", "lrp": "lrn", "s6p": "s6n", "zp": "zn"}
MIRROR.update({n: p for p, n in list(MIRROR.items())})


# KLayout returns 0 from sys.exit with a message, so the exit code is given.
def fail(message):
    print(f"int1_layout: {message}", file=sys.stderr)
    sys.exit(1)


def mirror(net):
    return MIRROR.get(net, net)


def snap(value):
    return round(value / GRID) * GRID


def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------
def read_devices(path):
    devices = {}
    inside = False
    for raw in open(path):
        line = raw.split("$")[0].strip()
        if line.lower().startswith(".subckt int1"):
            inside = True
            continue
        if line.lower().startswith(".ends"):
            inside = False
        if not inside or not line or line[0] in "*+.":
            continue
        words = line.split()
        params = {k.lower(): si(v) for k, v in (w.split("=") for w in words if "=" in w)}
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes.pop()
        if model == "cparasitic":
            continue
        devices[words[0].lower()] = {"nodes": nodes, "model": model,
                                     "w": params.get("w", 0) * 1e6, "l": params.get("l", 0) * 1e6,
                                     "ng": int(params.get("ng", 1))}
    return devices


# --------------------------------------------------------------------------
# Layout database
# --------------------------------------------------------------------------
# Every shape is given in the frame of the left half (x < 0). With flip
# set, the same calls draw the right half as its mirror image.
class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("int1")
        self.index = {name: self.layout.layer(*ld) for name, ld in LAYERS.items()}
        self.cells = {}
        self.flip = False

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = min(x1, x2), max(x1, x2)
        if self.flip:
            x1, x2 = -x2, -x1
        box = pya.DBox(snap(x1), snap(min(y1, y2)), snap(x2), snap(max(y1, y2)))
        self.top.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                fail(f"PCell {name} not found (KLAYOUT_PATH?)")
            self.cells[key] = cell
        return self.cells[key]

    def pcell(self, name, params, x, y):
        cell = self.cell(name, params)
        if self.flip:
            trans = pya.DCplxTrans(1, 180, True, -snap(x), snap(y))
        else:
            trans = pya.DCplxTrans(1, 0, False, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def via(self, lower, upper, x, y):
        low, high = METALS.index(lower), METALS.index(upper)
        for level in range(low, high):
            self.square(METALS[level], x, y, PAD if level == low else 0.38)
            self.square(VIAS[(METALS[level], METALS[level + 1])], x, y, VIA)
            self.square(METALS[level + 1], x, y, PAD)

    def contacts(self, x1, y1, x2, y2, pitch=0.36):
        columns = max(1, int((x2 - x1 - 0.16) / pitch) + 1)
        rows = max(1, int((y2 - y1 - 0.16) / pitch) + 1)
        x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
        y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
        for i in range(columns):
            for j in range(rows):
                self.square("Cont", x0 + i * pitch, y0 + j * pitch, 0.16)


# --------------------------------------------------------------------------
# Row items
# --------------------------------------------------------------------------
# Each item draws itself with its lower left at (x, y) and returns its pins
# as (net, x, y, stub layer, channel side). names holds the netlist devices
# that it is part of, with the width, length or count that it holds of each.
class Mos:
    def __init__(self, name, device, ng, nets, well=None, finger=None):
        self.model, self.l, self.ng = device["model"], device["l"], ng
        self.finger = snap(finger or device["w"] / device["ng"])
        self.w = self.finger * ng
        self.nets, self.well = nets, well
        self.names = {name: self.w} if name else {}
        self.bottom, self.top = -0.70, self.finger + 0.61
        self.kind = "pmos" if self.model.endswith("pmos") else "nmos"
        self.params = {"model": self.model, "w": f"{self.w:.3f}u", "l": f"{self.l:.3f}u", "ng": str(ng)}
        self.width = None

    def measure(self, drawing):
        activ = pya.Region(drawing.cell(self.kind, self.params).begin_shapes_rec(drawing.index["Activ"])).bbox()
        self.width = activ.width() * drawing.layout.dbu

    def draw(self, drawing, x, y):
        drawing.pcell(self.kind, self.params, x, y)
        cell = drawing.cell(self.kind, self.params)
        dbu = drawing.layout.dbu
        poly = pya.Region(cell.begin_shapes_rec(drawing.index["GatPoly"])).merged()
        cont = pya.Region(cell.begin_shapes_rec(drawing.index["Cont"])).merged()
        gates = sorted((p.bbox().left * dbu, p.bbox().right * dbu) for p in poly.each())
        sd = sorted({round((p.bbox().left + p.bbox().right) / 2 * dbu, 3) for p in cont.each()})
        height = self.finger
        drain, gate, source = self.nets
        pins = []

        # gate bar
        gx1, gx2 = gates[0][0], gates[-1][1]
        centre = (gx1 + gx2) / 2
        gx1, gx2 = min(gx1, centre - 0.25), max(gx2, centre + 0.25)
        for gl, gr in gates:
            drawing.box("GatPoly", x + gl, y + height, x + gr, y + height + 0.25)
        drawing.box("GatPoly", x + gx1, y + height + 0.25, x + gx2, y + height + 0.61)
        drawing.contacts(x + gx1 + 0.07, y + height + 0.35, x + gx2 - 0.07, y + height + 0.51, pitch=0.40)
        drawing.box("Metal1", x + gx1, y + height + 0.30, x + gx2, y + height + 0.56)
        gmid = x + (gx1 + gx2) / 2
        drawing.via("Metal1", "Metal2", gmid, y + height + 0.43)
        pins.append((gate, gmid, y + height + 0.43, "Metal2", "up"))

        # source bar, even strips
        sources, drains = sd[0::2], sd[1::2]
        for cx in sources:
            drawing.box("Metal1", x + cx - 0.08, y - 0.40, x + cx + 0.08, y)
        drawing.box("Metal1", x + sources[0] - 0.08, y - 0.70, x + sources[-1] + 0.08, y - 0.40)
        scx = x + sources[len(sources) // 2]
        drawing.via("Metal1", "Metal2", scx, y - 0.555)
        pins.append((source, scx, y - 0.555, "Metal2", "down"))

        # drain bar, odd strips
        dy = y + height - 0.25
        for cx in drains:
            drawing.via("Metal1", "Metal2", x + cx, dy)
        drawing.box("Metal2", x + drains[0] - PAD / 2, dy - PAD / 2, x + drains[-1] + PAD / 2, dy + PAD / 2)
        dcx = x + drains[len(drains) // 2]
        pins.append((drain, dcx, dy, "Metal2", "down"))
        return pins


class Tap:
    """Substrate (p) or well (n) tie strip."""

    def __init__(self, net, kind, well=None):
        self.nets, self.kind, self.well = (net,), kind, well
        self.names = {}
        self.width, self.bottom, self.top = TAP_W, 0.0, 1.0

    def draw(self, drawing, x, y):
        drawing.box("Activ", x, y, x + TAP_W, y + self.top)
        if self.kind == "p":
            drawing.box("pSD", x - 0.03, y - 0.03, x + TAP_W + 0.03, y + self.top + 0.03)
        drawing.contacts(x + 0.07, y + 0.07, x + TAP_W - 0.07, y + self.top - 0.07)
        drawing.box("Metal1", x + 0.05, y + 0.05, x + TAP_W - 0.05, y + self.top - 0.05)
        drawing.via("Metal1", "Metal2", x + TAP_W / 2, y + 0.25)
        return [(self.nets[0], x + TAP_W / 2, y + 0.25, "Metal2", "down")]


class Resistor:
    """Series rppd segments, joined end to end next to each other."""

    def __init__(self, name, w, l, top, bottom):
        self.w, self.well = w, None
        self.count = max(1, math.ceil(l / MAX_RES - 1e-9))
        self.segment = snap(l / self.count)
        self.nets = (top, bottom)
        self.names = {name: self.segment * self.count} if name else {}
        self.pitch = w + RES_GAP
        self.width = self.count * self.pitch - RES_GAP
        self.bottom, self.top = -0.45, self.segment + 0.45

    def draw(self, drawing, x, y):
        params = {"w": f"{self.w:.3f}u", "l": f"{self.segment:.3f}u", "b": "0"}
        top, bottom = self.nets
        for index in range(self.count):
            drawing.pcell("rppd", params, x + index * self.pitch, y)

        # Segment i meets segment i + 1 at the bottom heads for even i and
        # at the top heads for odd i, so the free end alternates with the count.
        for index in range(self.count - 1):
            left = x + index * self.pitch
            if index % 2 == 1:
                ylow, yhigh = y + self.segment + 0.13, y + self.segment + 0.43
            else:
                ylow, yhigh = y - 0.43, y - 0.13
            drawing.box("Metal1", left + 0.02, ylow, left + self.pitch + self.w - 0.02, yhigh)
        xa = x + self.w / 2
        drawing.via("Metal1", "Metal2", xa, y + self.segment + 0.28)
        pins = [(top, xa, y + self.segment + 0.28, "Metal2", "up")]
        xb = x + (self.count - 1) * self.pitch + self.w / 2
        if self.count % 2:
            drawing.via("Metal1", "Metal2", xb, y - 0.28)
            pins.append((bottom, xb, y - 0.28, "Metal2", "down"))
        else:
            drawing.via("Metal1", "Metal2", xb, y + self.segment + 0.28)
            pins.append((bottom, xb, y + self.segment + 0.28, "Metal2", "up"))
        return pins


class Capacitor:
    """One cap_cmim with a Metal5 tab down and a TopMetal1 tab up."""

    def __init__(self, name, w, l, top, bottom):
        self.w, self.l, self.well = w, l, None
        self.nets = (top, bottom)
        self.names = {name: 1} if name else {}
        self.width = max(w + 1.2, 2 * CAP_TAB + 2.0)
        self.bottom, self.top = -2.6, l + 3.8

    def draw(self, drawing, x, y):
        top, bottom = self.nets
        cx = x + 0.6
        drawing.pcell("cmim", {"w": f"{self.w:.3f}u", "l": f"{self.l:.3f}u"}, cx, y)

        # bottom plate tab
        bx = cx + self.w / 2
        drawing.box("Metal5", bx - 0.5, y - 2.4, bx + 0.5, y - 0.6)
        drawing.via("Metal4", "Metal5", bx, y - 2.0)

        # top plate tab over a Metal5 island
        drawing.box("TopMetal1", bx - CAP_TAB / 2, y + self.l - 0.22 - CAP_TAB, bx + CAP_TAB / 2, y + self.l + 3.0)
        iy = y + self.l + 0.6 + 0.21 + 1.0
        drawing.square("Metal5", bx, iy, 0.8)
        drawing.square("TopVia1", bx, iy, 0.42)
        drawing.via("Metal4", "Metal5", bx, iy)
        return [(bottom, bx, y - 2.0, "Metal4", "down"), (top, bx, iy, "Metal4", "up")]


# --------------------------------------------------------------------------
# Rows
# --------------------------------------------------------------------------
class Floor:
    """Rows stacked upwards, each drawn on the left and mirrored to the right."""

    def __init__(self, devices):
        self.devices = devices
        self.drawing = Drawing()
        self.rows = []
        self.placed = {}
        self.joins = {}           # (side, net) -> [y]

    def add(self, items, right=None):
        """A row; right holds other items for the right half, in right-half nets."""
        self.rows.append((items, right))

    def account(self, items, partner):
        for item in items:
            for name, amount in item.names.items():
                name = partner(name)
                self.placed[name] = self.placed.get(name, 0.0) + amount

    def slots(self):
        nets = []
        for items, right in self.rows:
            for item in items:
                nets += [n for n in item.nets + ((item.well,) if item.well else ()) if "." not in n]
            for item in right or []:
                nets += [mirror(n) for n in item.nets if "." not in n]
        order = []
        for net in nets:
            if net not in order:
                order.append(net)

        # differential nets nearest the axis, so that their bridges are short
        order.sort(key=lambda n: (0 if mirror(n) != n else 1))
        self.bus = {net: -(AXIS_GAP + index * TRACK) for index, net in enumerate(order)}
        self.edge = -(AXIS_GAP + len(order) * TRACK + BUS_EDGE)

    def draw_row(self, items, y):
        drawing = self.drawing
        for item in items:
            if item.width is None:
                item.measure(drawing)
        bottom = min(item.bottom for item in items)
        top = max(item.top for item in items)
        fingers = [item.finger for item in items if isinstance(item, Mos)]
        for item in items:
            if isinstance(item, Tap):
                item.top = max(fingers, default=1.0)
        lower, upper = [], []
        for item in items:
            for net, side in sides(item):
                channel = lower if side == "down" else upper
                if net not in channel:
                    channel.append(net)
        low_track = {net: y + TRACK / 2 + i * TRACK for i, net in enumerate(lower)}
        origin = y + len(lower) * TRACK + CHANNEL - bottom
        up_start = origin + top + CHANNEL
        up_track = {net: up_start + TRACK / 2 + i * TRACK for i, net in enumerate(upper)}

        # items from the bus column outwards
        pins, wells = [], []
        cursor = self.edge
        for item in items:
            x = cursor - item.width
            pins += [pin + (item,) for pin in item.draw(drawing, x, origin)]
            if item.well:
                if wells and wells[-1][0] == item.well and wells[-1][1] <= x + item.width + GAP + 0.01:
                    wells[-1][1] = x
                else:
                    wells.append([item.well, x, x + item.width])
            cursor = x - GAP
        for net, x1, x2 in wells:
            drawing.box("NWell", x1 - 0.5, origin - 1.0, x2 + 0.5, origin + top + 0.3)

        # stubs to the channels, tracks to the buses
        reach = {}
        for net, px, py, layer, side, item in pins:
            track = low_track if side == "down" else up_track
            ty = track[net]
            drawing.box(layer, px - WIRE / 2, py, px + WIRE / 2, ty)
            drawing.via("Metal2" if layer == "Metal2" else "Metal3", "Metal3" if layer == "Metal2" else "Metal4", px, ty)
            reach.setdefault((net, ty), []).append(px)
        for (net, ty), xs in reach.items():
            if "." in net:
                drawing.box("Metal3", min(xs), ty - WIRE / 2, max(xs), ty + WIRE / 2)
                continue
            bus = self.bus[net]
            drawing.box("Metal3", min(xs), ty - WIRE / 2, bus, ty + WIRE / 2)
            drawing.via("Metal3", "Metal4", bus, ty)
            side, name = ("right", mirror(net)) if drawing.flip else ("left", net)
            self.joins.setdefault((side, name), []).append(ty)
        return up_start + len(upper) * TRACK + CHANNEL + ROW_GAP

    def draw(self):
        self.slots()
        drawing = self.drawing
        y = 0.0
        for items, right in self.rows:
            drawing.flip = False
            top = self.draw_row(items, y)
            self.account(items, lambda name: name)
            drawing.flip = True
            if right is None:
                self.draw_row(items, y)
                self.account(items, partner)
            else:
                for item in right:
                    item.nets = tuple(mirror(n) for n in item.nets)
                top = max(top, self.draw_row(right, y))
                self.account(right, lambda name: name)
            y = top
        drawing.flip = False
        self.buses()

    def buses(self):
        """Metal4 buses beside the axis, joined across it in Metal5."""
        drawing = self.drawing
        used = []
        for (side, net), ys in sorted(self.joins.items()):
            if side != "left" or ("right", net) not in self.joins:
                continue

            # The bridge runs where both buses of the net already are, so
            # that neither bus of a pair is lengthened by it. Only Metal5
            # bridges share the bus column on Metal5.
            other = self.joins[("right", net)]
            low, high = max(min(ys), min(other)), min(max(ys), max(other))
            bridge = snap((low + high) / 2 if low <= high else (low if min(ys) > max(other) else high))
            while any(abs(bridge - y) < TRACK - 0.01 for y in used):
                bridge += TRACK
            used.append(bridge)
            left, right = self.bus[net], -self.bus[mirror(net)]
            drawing.box("Metal5", left, bridge - WIRE / 2, right, bridge + WIRE / 2)
            drawing.via("Metal4", "Metal5", left, bridge)
            drawing.via("Metal4", "Metal5", right, bridge)
            self.joins[("right", net)].append(bridge)
            ys.append(bridge)
        for (side, net), ys in self.joins.items():
            x = self.bus[net] if side == "left" else -self.bus[mirror(net)]
            y1, y2 = min(ys), max(ys)
            if y2 - y1 < 2.0:
                y2 = y1 + 2.0
            drawing.box("Metal4", x - 0.15, y1, x + 0.15, y2)
            if net in PORTS:
                drawing.square("Metal4.pin", x, y2 - 0.5, 0.3)
                text = pya.DText(net, pya.DTrans(snap(x), snap(y2 - 0.5)))
                drawing.top.shapes(drawing.index["Metal4.text"]).insert(text)


def sides(item):
    """Channel side of each pin, known before drawing."""
    if isinstance(item, Mos):
        drain, gate, source = item.nets
        return [(gate, "up"), (source, "down"), (drain, "down")]
    if isinstance(item, Resistor):
        top, bottom = item.nets
        return [(top, "up"), (bottom, "down" if item.count % 2 else "up")]
    if isinstance(item, Capacitor):
        top, bottom = item.nets
        return [(bottom, "down"), (top, "up")]
    return [(item.nets[0], "down")]


# --------------------------------------------------------------------------
# Device groups
# --------------------------------------------------------------------------
def shares(total, count):
    return [total // count + (1 if i < total % count else 0) for i in range(count)]


def parts(floor, name, ng, well=None):
    """A device's ng fingers as parts of at most MAX_WIDTH, with their netlist nets."""
    device = floor.devices[name]
    pitch = device["l"] + 0.38
    count = max(1, math.ceil(ng * pitch / MAX_WIDTH))
    return [Mos(name, device, share, tuple(device["nodes"][:3]), well) for share in shares(ng, count) if share]


def dummy(device, rail, well=None):
    return Mos(None, device, 2, (rail, rail, rail), well)


def tapped(items, rail, well=None):
    """Ties between the parts and at both ends."""
    kind = "n" if well else "p"
    out = [Tap(rail, kind, well)]
    for item in items:
        out += [item, Tap(rail, kind, well)]
    return out


def mos_row(floor, names, rail, well=None):
    """Whole devices of one half, one after the other."""
    items = []
    for name in names:
        items += parts(floor, name, floor.devices[name]["ng"], well)
    return tapped(items, rail, well)


def split_row(floor, names, rail, well=None):
    """Devices shared by both halves, half of each on either side of the axis."""
    items = []
    for name in names:
        device = floor.devices[name]
        if device["ng"] % 2 == 0:
            items += parts(floor, name, device["ng"] // 2, well)
        else:
            finger = device["w"] / device["ng"] / 2
            items.append(Mos(name, device, device["ng"], tuple(device["nodes"][:3]), well, finger))
    return tapped(items, rail, well)


def interdigitated(floor, first, second, rail, well=None):
    """p and n fingers alternating, with the mirror half making ABAB across the axis."""
    a = floor.devices[first]
    high, low = shares(a["ng"], 2)
    a_parts = parts(floor, first, high, well)
    b_parts = parts(floor, second, low, well)
    items = []
    for index in range(max(len(a_parts), len(b_parts))):
        items += a_parts[index:index + 1] + b_parts[index:index + 1]
    items.append(dummy(a, rail, well))
    return tapped(items, rail, well)


def quad(floor, first, second):
    """Input pair as ABBA here and BAAB in the mirror half, one part a row."""
    a = floor.devices[first]
    rows = []
    for letter, share in zip("ABBA", shares(a["ng"], 4)):
        name = first if letter == "A" else second
        items = [Tap("vss", "p"), Mos(name, floor.devices[name], share, tuple(floor.devices[name]["nodes"][:3])),
                 dummy(a, "vss"), Tap("vss", "p")]
        rows.append(items)
    return rows


def resistor(floor, name, fraction=1.0, ends=None):
    device = floor.devices[name]
    top, bottom = ends or device["nodes"][:2]
    return Resistor(name, device["w"], device["l"] * fraction, top, bottom)


def input_resistors(floor, first, second):
    """R_in and R_dac1 halves of one side as ABBA, dummies at both ends."""
    a, b = floor.devices[first], floor.devices[second]
    halves = {}
    for name, device in ((first, a), (second, b)):
        outer, inner = device["nodes"][:2]
        halves[name] = [resistor(floor, name, 0.5, (outer, f"{name}.mid")),
                        resistor(floor, name, 0.5, (inner, f"{name}.mid"))]
    spares = [Resistor(None, a["w"], a["l"] / 2, "vss", "vss") for _ in range(2)]
    return [spares[0], halves[first][0], halves[second][0], halves[second][1], halves[first][1], spares[1]]


def capacitor(floor, name):
    device = floor.devices[name]
    top, bottom = device["nodes"][:2]
    return Capacitor(name, device["w"], device["l"], top, bottom)


# --------------------------------------------------------------------------
# Floorplan
# --------------------------------------------------------------------------
PAIRS = [("xrinp", "xrinn"), ("xrdacp", "xrdacn"), ("xm1p", "xm1n"), ("xm3p", "xm3n"),
         ("xm4p", "xm4n"), ("xr4p", "xr4n"), ("xrlp", "xrln"), ("xclp", "xcln"),
         ("xlsp", "xlsn"), ("xmxp", "xmxn"), ("xlrp", "xlrn"), ("xm5p", "xm5n"), ("xm6p", "xm6n"),
         ("xm6cp", "xm6cn"), ("xrzp", "xrzn"), ("xccp", "xccn"), ("xrsp", "xrsn"),
         ("xcsp", "xcsn"), ("xswpp", "xswnp")]
PAIRS += [(f"xc1p{i}", f"xc1n{i}") for i in range(1, 5)]
PARTNERS = {p: n for p, n in PAIRS}
PARTNERS.update({n: p for p, n in PAIRS})


def partner(name):
    """The netlist device that the mirror image of a device is."""
    return PARTNERS.get(name, name)


def check_pairs(devices):
    for first, second in PAIRS:
        for name in (first, second):
            if name not in devices:
                fail(f"{name} is placed but not in {NETLIST}")
        a, b = devices[first], devices[second]
        if any(a[k] != b[k] for k in ("model", "w", "l", "ng")):
            fail(f"{first} and {second} differ in size, so the halves cannot mirror")
        if [mirror(n) for n in a["nodes"]] != b["nodes"]:
            fail(f"{second} is not the mirror image of {first}: {a['nodes']} against {b['nodes']}")
    units = [devices[f"xc1{side}{i}"] for side in "pn" for i in range(1, 5)]
    if len({(u["w"], u["l"]) for u in units}) != 1:
        fail("C1 units differ in size")


def floorplan(floor):
    devices = floor.devices
    for name in ("xmt", "xmb", "xm9", "xm7", "xm8", "xm10", "xm11", "xrb", "xr10", "xr11"):
        if name not in devices:
            fail(f"{name} is placed but not in {NETLIST}")

    # shared bias and CMFB at the bottom, away from the pairs
    floor.add(split_row(floor, ["xm10", "xm11"], "vdd", "vdd"))
    floor.add(split_row(floor, ["xmt", "xmb", "xm9", "xm7", "xm8"], "vss"))
    xrb = devices["xrb"]
    floor.add([resistor(floor, "xr11"), resistor(floor, "xrb")],
              [resistor(floor, "xr10"), Resistor(None, xrb["w"], xrb["l"], "vss", "vss")])

    # second stage sinks, input quad, switches
    floor.add(interdigitated(floor, "xm6p", "xm6n", "vss"))
    floor.add(interdigitated(floor, "xm6cp", "xm6cn", "vss"))
    for items in quad(floor, "xm1p", "xm1n"):
        floor.add(items)
    floor.add(mos_row(floor, ["xswpp"], "sp", "sp"))

    # loads, trim and second stage
    floor.add(mos_row(floor, ["xm4p", "xlsp", "xmxp"], "vdd", "vdd"))
    floor.add(interdigitated(floor, "xm3p", "xm3n", "vdd", "vdd"))
    floor.add(interdigitated(floor, "xm5p", "xm5n", "vdd", "vdd"))

    # passives of one side
    floor.add(input_resistors(floor, "xrinp", "xrdacp"))
    floor.add([resistor(floor, n) for n in ("xrzp", "xr4p", "xlrp", "xrlp", "xrsp")])
    floor.add([capacitor(floor, n) for n in ("xccp", "xclp", "xcsp")])

    # C1 as a checkerboard of units, A (sp side) and B (sn side), with the
    # mirror half completing each row as ABAB or BABA; dummy row on top
    floor.add([capacitor(floor, "xc1p1"), capacitor(floor, "xc1n3")])
    floor.add([capacitor(floor, "xc1n4"), capacitor(floor, "xc1p2")])
    unit = devices["xc1p1"]
    floor.add([Capacitor(None, unit["w"], unit["l"], "vss", "vss") for _ in range(2)])


def check_placed(floor):
    devices = floor.devices
    for name in devices:
        if name not in floor.placed:
            fail(f"{name} of {NETLIST} is not placed")
    for name, amount in floor.placed.items():
        if name not in devices:
            fail(f"{name} is placed but not in {NETLIST}")
        device = devices[name]
        need = {"rppd": device["l"], "cap_cmim": 1}.get(device["model"], device["w"])
        if abs(amount - need) > 0.02 * max(1.0, need / 10):
            fail(f"{name}: drawn {amount:.3f} against {need:.3f} in the netlist")


def main():
    devices = read_devices(NETLIST)
    check_pairs(devices)
    floor = Floor(devices)
    floorplan(floor)
    floor.draw()
    check_placed(floor)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    floor.drawing.layout.write(GDS)
    bbox = floor.drawing.top.dbbox()
    print(f"int1: {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.width() * bbox.height():.0f} um2 -> {GDS}")


main()
